# Crossings of the specification's ranges

Before the corners count as closed, each block's shortest bench runs once at the corners
that pair one extreme with the other: slow and cold at high supply, fast and hot at low
supply, and each process corner against the opposite passives corner. The corners are in
`benches/sweeps/crossings.toml`, and `make crossings` runs headroom, ramp, comp_delay, noise,
powerdown and zero at all four, outside CI.

| Corner | Process | VDDA / VDDL | Temp | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 3.45 / 1.32 V | 0 C | wcs |
| ff_hot_low | ff | 3.15 / 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 3.15 / 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 3.45 / 1.32 V | 85 C | wcs |

## Results

Run: `make crossings JOBS=2` on commit 476b9d7 (2026-12-24, 18 minutes, on a machine shared
with a mismatch run), schematic channel with the extracted comparator. The zero bench here is
the nominal die.

| Bench | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| headroom (at least 0.35 V) | 0.692 V | 0.715 V | 0.467 V | 0.943 V |
| ramp, slope at TS = 0 / 63 | -20.44 / +19.72 % | -20.44 / +19.97 % | -20.42 / +19.71 % | -20.44 / +19.97 % |
| ramp, start at TO = 0 / 31 | -12.98 / +12.04 mV | -12.95 / +12.06 mV | -13.01 / +12.06 mV | -12.97 / +12.09 mV |
| noise, full scale / zero input | 175 / 148 uV | 227 / 194 uV | 198 / 163 uV | 200 / 174 uV |
| powerdown current | 19.5 nA | 50.8 nA | 10.2 nA | 52.5 nA |
| powerdown, beyond the supplies | 0 V | 0 V | 0 V | 0 V |
| channel's slope word after trim | 47 | 16 | 16 | 47 |
| zero code after trim, VTINJ / dark pixel | 33 / 32 | 33 / 34 | 33 / 32 | 33 / 35 |
| comp_delay, worst of 0 and 85 C (at most 20 ns) | 16.79 ns | 15.25 ns | 15.78 ns | 15.94 ns |

Every locked row that these benches judge was met at every crossing. The channel's slope word
follows the capacitor corner more than the process: the two wcs corners trim to 47 and the two
bcs corners to 16, which leaves 16 words at either end for the dies' spread (sigma about 2
words in the mismatch record). The dark pixel at ff_hot_wcs reads 35, on the edge of the row,
from the photodiode's own leakage at 85 C (`doc/mismatch.md`).

## Earlier run

Run: `make crossings JOBS=2` on commit 7bf1843 (2026-12-23), schematic channel with the
extracted comparator, on a machine shared with a CI run and a mismatch run.

| Bench | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| headroom (at least 0.35 V) | 0.692 V | 0.715 V | 0.467 V | 0.943 V |
| ramp, TS after trim | 53 | 23 | 23 | 53 |
| ramp, slope at TS = 0 / 63 | -20.44 / +19.72 % | -20.42 / +19.95 % | -20.42 / +19.69 % | -20.43 / +19.96 % |
| ramp, start at TO = 0 / 31 | -13.59 / +12.68 mV | -13.36 / +12.47 mV | -13.70 / +12.79 mV | -13.28 / +12.40 mV |
| noise, full scale / zero input | 170 / 142 uV | 220 / 185 uV | 193 / 156 uV | 194 / 167 uV |
| powerdown current | 0.88 nA | 3.75 nA | 0.82 nA | 4.12 nA |
| powerdown, beyond the supplies | 0 V | 0 V | 0 V | 0 V |
| zero code after trim (29 to 35) | 31 | 30 | 32 | 32 |
| comp_delay, worst of 0 and 85 C (at most 20 ns) | 16.9 ns | 14.2 ns | 15.8 ns | 15.3 ns |

Every row that these benches judge was met at every crossing. The slope word follows the
capacitor corner more than the process: the two wcs corners trim to 53 and the two bcs
corners to 23, so the trim range keeps about ten words at either end.

comp_delay did not run in that pass, because its table of column levels held only the three
CI corners, and the zero bench at ss_cold_high and ff_hot_low hit its 20 minute limit on the
loaded machine. The table now holds the crossings' levels from the headroom runs above, and
`signoff sim benches/sweeps/crossings.toml comp_delay zero --corner
ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0 -j 3` on commit fed4f14 gave the
last two rows. The zero bench ran without mismatch there; its eight-sample row was not run at
the crossings. No block stopped working and no row was missed, so no crossing became a row of
its own.
