# Series stacks in the slope trim settled for microseconds

**Seen in:** `signoff sim signoff/bioslope.toml ramp --corner tt -j 2 --out build/sim-r2`,
schematic, first cut of the strong-inversion ramp chain. The wake-up step never settled to
0.1 LSB within its 10 us (`wake_us = 8.18`, `wake_1lsb_us = 6.02`). After the first 2 us the
sink current crept up with a time constant near 1.1 us, and IBR, VCN, XD and V_A crept with it
while the bias cell's outputs had long settled.

**Cause:** TS2, TS1, TS0 and the half unit of the fixed part were built as 2, 4 and 8 DAC units
(1 um by 15 um) in series, so that every bit kept the unit's current density. An off bit's
stack floats below its open switch, and a stack of eight behaves like one 120 um channel whose
charge moves through the triode devices below the top one. The gate charge that IBR sees then
arrives through that distributed resistance. With the stacks' gates tied to VSS in a copy of
the netlist (a bench of bias and rampgen alone) the tail went away: -0.05 LSB at 2.5 us after
enable instead of -24 LSB.

**Fix:** the lower bits are single devices at the unit's current density: TS2 and the half
unit 0.5 um by 13.8 um, TS1 0.5 um by 26.9 um and TS0 0.35 um by 35.6 um. The lengths are a
little under the ideal 15, 30 and 42 um, because at first the narrow devices carried 7 to 14 %
less than their share (bit weights 0.86, 1.81 and 3.73 steps, and a mid-code step of 1.69
steps in `build/sim-r3tt`). The tail is gone in the same bench.
