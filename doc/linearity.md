# Transistor linearity near zero

`make linearity` trims the channel at 27 C and nominal supplies through the inject path, then
converts dV = 0, 6, 12.5, 25, 37.5, 75, 150 and 300 mV on the same die, all in one deck
(`benches/linearity.py`). Each point gives its code and the comparator's crossing time in
clock periods, and its bow against the straight line through the readings at 0 and 300 mV.

Run: `signoff sim benches/sweeps/linearity.toml linearity --corner tt,ss_cold -j 2` on commit
e9d6457 (2026-12-23, design as in the CI run of 96c7ef0), schematic channel with the extracted
comparator, no mismatch samples.

| dV (mV) | 0 | 6 | 12.5 | 25 | 37.5 | 75 | 150 | 300 |
|---|---|---|---|---|---|---|---|---|
| code, tt (TS 38, TO 14) | 31 | 46 | 63 | 94 | 126 | 222 | 413 | 797 |
| bow from crossings, tt (LSB) | 0 | -0.14 | -0.27 | -0.50 | -0.68 | -0.99 | -0.67 | 0 |
| code, ss_cold (TS 53, TO 14) | 32 | 47 | 63 | 95 | 127 | 223 | 415 | 800 |
| bow from crossings, ss_cold (LSB) | 0 | -0.11 | -0.23 | -0.45 | -0.60 | -0.83 | -0.49 | 0 |

The bow grows smoothly from zero input to its largest value near 75 mV and falls back toward
full scale. No step or kink shows below 75 mV, so the input pair's kick does not add a
near-zero term of its own. The model interpolates its level terms linearly between 0 and
75 mV. Between those two points the transistors' crossings leave that straight segment by at
most 0.19 LSB at tt and at ss_cold (at 37.5 mV), which is the part of the near-zero shape that
the model's INL does not carry. The code bows quantize to whole codes and are up to 1 LSB.
