# Start trim short of +12 mV at ff_hot

**Seen in:** `signoff sim signoff/bioslope.toml ramp --corner ff_hot -j 1 --out build/sim-r4ff`,
schematic: `start_trim_high_mv = 11.60` against at least 12 (low side -12.44 mV). At tt the same
cells gave +12.20 / -13.07 mV.

**Cause:** the pedestal units on PG had been made 0.5 um wide (0.5 um by 7.23 um) to keep PG's
capacitance down. Their current against the 3 um wide units of MPT falls by 4.8 % from tt at
27 C to ff at 85 C, found in a DC run of one unit of each width against MPT at 3.9 uA: 0.0205
of I_T at tt and 0.0195 at ff_hot for 0.5 um, 0.0183 and 0.0180 for 1 um, 0.0174 and 0.0174 for
3 um. The slope is trimmed at 27 C, so the pedestal's step (0.82 mV at tt, 15 steps above
mid-code) lost the same share at ff_hot. The earlier design used MPT's own unit for the
pedestal and did not see this.

**Fix:** pedestal units of 1 um by 12.4 um (and the fixed part 1 um by 65 um), sized for a step
about 2 % above the 2.1 LSB that `trim/procedure.py` assumes, which leaves margin at ff_hot. The
same bench gave +12.61 / -13.51 mV at tt and +12.35 / -13.24 mV at ff_hot (`build/sim-r5tt`,
`build/sim-r5ff`), and +12.68 / -13.59 mV at ss_cold. The larger PG capacitance cost about
0.1 us of wake-up.
