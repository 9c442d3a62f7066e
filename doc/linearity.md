# Transistor linearity near zero

`make linearity` trims the channel at 27 C and nominal supplies through the inject path, then
converts dV = 0, 6, 12.5, 25, 37.5, 75, 150 and 300 mV on the same die, all in one deck
(`benches/linearity.py`). Each point gives its code and the comparator's crossing time in
clock periods, and its bow against the straight line through the readings at 0 and 300 mV.

With the comparator's first-stage tail split while EQ is high (commit 01a9508), the bow at
ff_hot is gone:

| dV (mV) | 0 | 6 | 12.5 | 25 | 37.5 | 75 | 150 | 300 |
|---|---|---|---|---|---|---|---|---|
| code, ff_hot (TS 10, TO 16) | 33 | 48 | 65 | 97 | 128 | 224 | 415 | 798 |
| bow from crossings, ff_hot (LSB) | 0 | -0.01 | -0.02 | -0.03 | -0.07 | -0.09 | -0.12 | 0 |

Run: `signoff sim benches/sweeps/linearity.toml linearity --corner ff_hot --schematic -j 2`
on commit 01a9508, schematic leaves and schematic comparator, no mismatch (229 s wall, 228 s
CPU). The tt and ss_cold runs were not repeated on this design. Where the bow came from and
how the split removes it is in `doc/failures/comparator-inl-capacitance.md`.

The runs below are of the design before the split.

Run: `make linearity`, that is `signoff sim benches/sweeps/linearity.toml linearity --corner
tt,ss_cold,ff_hot -j 2`, on commit 9078071 (2026-12-23): pedestal
from the slope reference's units, C_RAMP 9.2 pF, 0.5 um store switches and the comparator with
its IBL line, extracted. No mismatch samples.

| dV (mV) | 0 | 6 | 12.5 | 25 | 37.5 | 75 | 150 | 300 |
|---|---|---|---|---|---|---|---|---|
| code, tt (TS 31, TO 15) | 33 | 48 | 64 | 96 | 128 | 224 | 416 | 802 |
| bow from crossings, tt (LSB) | 0 | -0.14 | -0.29 | -0.52 | -0.72 | -1.01 | -0.72 | 0 |
| code, ss_cold (TS 46, TO 15) | 33 | 48 | 65 | 97 | 128 | 224 | 417 | 801 |
| bow from crossings, ss_cold (LSB) | 0 | -0.12 | -0.25 | -0.45 | -0.61 | -0.85 | -0.52 | 0 |
| code, ff_hot (TS 17, TO 15) | 32 | 47 | 64 | 95 | 127 | 222 | 413 | 796 |
| bow from crossings, ff_hot (LSB) | 0 | -0.17 | -0.33 | -0.62 | -0.85 | -1.29 | -1.17 | 0 |

The bow is within 0.05 LSB of the run below at every point, so the pedestal, C_RAMP, switch
and comparator changes left the transfer's shape as it was. It still comes from the input
pair's gate charge on INN when SHR opens (`doc/failures/comparator-inl-capacitance.md`).

An earlier run on commit 67c0e87 (526 s wall, 773 s CPU), with the comparator as signed off
at 5e105df and the earlier ramp generator and stores:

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
