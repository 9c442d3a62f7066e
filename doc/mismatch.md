# Mismatch over 30 dies a corner

`make mismatch` runs the zero bench and the gain bench over 30 dies at tt, ss_cold and
ff_hot (`benches/sweeps/mismatch.toml`), then lists every die whose trim word lies within 8
of either end of its range, whose zero code lies outside 30 to 34, or that misses the gain
row (`python3 -m benches.sweeps.dies`).

The runs below are of the design with the split first-stage tail, C_RAMP at 9.6 pF and the
sequencer that opens SHS one period before RST (commit 56da37a). They simulate the comparator's schematic, because its drawing did
not hold the split tail yet when they were started. M19's later widening (2 um) is in the
latch only and was not in them. The earlier records, of commits 7bf1843 and e9d6457, follow
as they were.

## Zero bench, present design

Run: `signoff sim benches/sweeps/mismatch.toml zero --corner tt,ss_cold,ff_hot --samples 30
-j 6 --schematic` (2026-12-24, 34 minutes on a shared machine). Each die is trimmed at 27 C and
nominal supplies from its two inject codes, then converts zero input through VTINJ and the
dark pixel at the corner. The pixel's own part is the dark pixel's ideal code less 32, from
the levels its stores hold, and the channel's part is the code less that ideal code.

| Corner | TS after trim | TO after trim | Zero code, VTINJ | Zero code, dark pixel | Pixel's own part | Channel's part |
|---|---|---|---|---|---|---|
| tt | 29 to 35 (sigma 1.7) | 9 to 21 (sigma 2.4) | 31 to 33 | 31 to 33 | +0.10 to +0.44 LSB | -1.22 to +0.85 LSB |
| ss_cold | 44 to 51 (sigma 1.9) | 9 to 21 (sigma 2.3) | 32 to 34 | 31 to 33 | -0.66 to -0.50 LSB | -0.39 to +1.66 LSB |
| ff_hot | 14 to 20 (sigma 1.6) | 9 to 21 (sigma 2.5) | 31 to 34 | 32 to 37 | +1.11 to +6.71 LSB | -1.92 to +1.22 LSB |

Every die keeps both trim words at least 9 words from either end of their ranges, and every
die reads 31 to 34 through VTINJ, within 30 to 34. `python3 -m benches.sweeps.dies` lists 15
dies, all at ff_hot and all for the dark pixel, which reads 35 to 37 there. The pixel's own
dark signal explains it: the kit's photodiode leaks about 8.6 pA at 85 C, which over the
bench's line adds 1.1 to 6.7 LSB, while the channel's own part stays within 2 LSB. The row
`zero_code_both` stays pending for that reason.

## Gain bench, present design

Run: `signoff sim benches/sweeps/mismatch.toml gain --corner tt,ss_cold,ff_hot --at vdd=3.15
--at temp=85 --samples 30 -j 6 --schematic` on the same commit (2026-12-24, 47 minutes on a
shared machine). Each die is trimmed at 27 C and nominal supplies, then converts 0, 75, 150 and
400 mV at 85 C and 3.15 V.

| Corner | TS after trim | Gain error (+-1.5 %) | Bow at 75 mV from crossings |
|---|---|---|---|
| tt | 29 to 35 | -0.78 to 0.00 % (mean -0.45, sigma 0.22) | -0.15 to -0.11 LSB |
| ss_cold | 44 to 51 | -0.68 to +0.10 % (mean -0.28, sigma 0.21) | -0.19 to +0.02 LSB |
| ff_hot | 14 to 20 | -1.07 to 0.00 % (mean -0.56, sigma 0.28) | -0.31 to -0.26 LSB |

Every die met the gain row, and `python3 -m benches.sweeps.dies` lists no die of this run. The
worst die is ff_hot sample 14 at -1.07 %, which leaves 0.43 % of the row to the system's bias
reference. The bow at 75 mV fell from about -1.2 LSB to under 0.31 LSB with the split tail.

## Earlier records

The runs below are of the design before the pedestal was rebuilt from the slope reference's
units, C_RAMP moved to 9.2 pF and the store switches narrowed, and they were listed against
the earlier bound of 4 words.

### Zero bench

Run: `signoff sim benches/sweeps/mismatch.toml zero --corner tt,ss_cold,ff_hot --samples 30
-j 8` on commit 7bf1843 (2026-12-23, 54 minutes, shared with a CI run), schematic channel
with the extracted comparator. Each die is trimmed at 27 C and nominal supplies from its two
inject codes read at TO = 24, then converts zero input at the corner.

| Corner | TS after trim | TO after trim | Zero code (29 to 35) | Zero-input code before trim |
|---|---|---|---|---|
| tt | 32 to 43 (sigma 2.5) | 11 to 18 (sigma 1.8) | 30 to 33 | 45 to 60 |
| ss_cold | 47 to 58 (sigma 2.7) | 10 to 18 (sigma 2.0) | 31 to 34 | 45 to 62 |
| ff_hot | 18 to 27 (sigma 2.3) | 11 to 19 (sigma 2.0) | 29 to 32 | 44 to 58 |

Every one of the 90 dies met the zero row, and none needed a trim word within 4 of an end of
its range, so the report lists no die. The nearest are TS = 58 at ss_cold (5 below the top)
and the zero code of 29 at ff_hot, on the row's lower limit: the offset drifts by about
-2 LSB from the 27 C trim to 85 C, which the plan's budget of 1.2 LSB did not foresee.

### Gain bench

Run: `signoff sim benches/sweeps/mismatch.toml gain --corner tt,ss_cold,ff_hot --at vdd=3.15
--at temp=85 --samples 30 -j 8` on commit e9d6457 (2026-12-23, 37 minutes, design as in the
CI run of 96c7ef0), schematic channel with the extracted comparator. Each die is trimmed at
27 C and nominal supplies, then converts 0, 75, 150 and 400 mV at 85 C and 3.15 V, the point
where the CI run of 96c7ef0 found its largest gain error (-0.59 % at tt).

| Corner | TS after trim | TO after trim | Gain error (+-1.5 %) | Bow at 75 mV from crossings |
|---|---|---|---|---|
| tt | 32 to 43 | 11 to 18 | -0.78 to +0.29 % (mean -0.30, sigma 0.25) | -1.28 to -1.18 LSB |
| ss_cold | 47 to 58 | 10 to 18 | -0.78 to +0.29 % (mean -0.25, sigma 0.27) | -1.10 to -1.02 LSB |
| ff_hot | 18 to 27 | 11 to 19 | -1.17 to -0.10 % (mean -0.52, sigma 0.26) | -1.61 to -1.47 LSB |

Every one of the 90 dies met the gain row, and none needed a trim word within 4 of an end of
its range, so `python3 -m benches.sweeps.dies build/mismatch/gain` lists no die. The worst die
is ff_hot sample 6 at -1.17 %, 0.33 % inside the limit. The spread is about two slope-trim
steps of 0.64 % from end to end at each corner, which is the trim's own quantization plus the
ramp's drift from 27 C to 85 C.

A first run at 0 C and 3.15 V was stopped after 33 dies, once the CI run had shown that 85 C
is the worse end. Its dies lay between -0.29 and +0.59 %.
