# Transistor linearity near zero

`make linearity` trims the channel at 27 C and nominal supplies through the inject path, then
converts dV = 0, 6, 12.5, 25, 37.5, 75, 150 and 300 mV on the same die, all in one deck
(`benches/linearity.py`). Each point gives its code and the comparator's crossing time in
clock periods, and its bow against the straight line through the readings at 0 and 300 mV.

Run: `make linearity`, that is `signoff sim benches/sweeps/linearity.toml linearity --corner
tt,ss_cold,ff_hot -j 2`, on commit 67c0e87 (2026-12-23, 526 s wall, 773 s CPU). The channel is
on the schematic and the comparator is the extracted layout of `layout/` as signed off at
commit 5e105df, before the comparator's rework on its own branch. No mismatch samples.

| dV (mV) | 0 | 6 | 12.5 | 25 | 37.5 | 75 | 150 | 300 |
|---|---|---|---|---|---|---|---|---|
| code, tt (TS 38, TO 14) | 31 | 46 | 63 | 94 | 126 | 222 | 413 | 797 |
| bow from crossings, tt (LSB) | 0 | -0.14 | -0.27 | -0.50 | -0.68 | -0.99 | -0.67 | 0 |
| code, ss_cold (TS 53, TO 14) | 32 | 47 | 63 | 95 | 127 | 223 | 415 | 800 |
| bow from crossings, ss_cold (LSB) | 0 | -0.11 | -0.23 | -0.45 | -0.60 | -0.83 | -0.49 | 0 |
| code, ff_hot (TS 22, TO 14) | 30 | 45 | 62 | 93 | 125 | 221 | 413 | 798 |
| bow from crossings, ff_hot (LSB) | 0 | -0.18 | -0.33 | -0.60 | -0.84 | -1.27 | -1.16 | 0 |

The bow grows smoothly from zero input to its largest value near 75 mV and falls back toward
full scale. No step or kink shows below 75 mV, so the input pair's kick does not add a
near-zero term of its own. At ff_hot the bow is about 30 % deeper than at tt and stays deep
out to 150 mV, which matches the model's INL there: 1.45 LSB at 110 mV (code 311), where tt
peaks at 0.96 LSB near 75 mV (`doc/model.md`). The model now has fitted levels at 25 and
50 mV, so the near-zero shape between 0 and 75 mV is no longer one straight segment. The
code bows quantize to whole codes and are up to 1 LSB.
