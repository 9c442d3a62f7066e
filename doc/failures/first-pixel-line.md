# First conversions through the pixel after power-up read high

**Seen in:** a deck of the whole channel at tt (3.3 V, 27 C, VDDL 1.2 V) started from a supply
ramp, which is not one of the project's benches: leaves from their schematics, comparator
extracted, every control from the RTL through a standard-cell buffer, 5 uA of bias from VDDA
and CMP loaded by one cell input. TS 31, TO 15, RL 128, MODE 0 (pixel selected, inject off),
no light, four conversions after enable. The codes were 127 with ovf set, then 70, 55 and 48,
for column steps of 1.40 V, 14.4 mV, 8.6 mV and 6.2 mV. Each code was within about one code of
32 + dV / LSB for its own column step, so the channel converted correctly. Through the inject
path, from the channel's power-down operating point at ss_cold and at ff_hot, the first three
zero codes after enable read 33, 33 and 33.

The datasheet's Timing section said that the first conversion reads like every other, so that
none has to be discarded. That held for the inject path only.

**Cause:** the pixel is reset only inside a conversion. The first conversion after power-up
reads the photodiode at whatever level power-up left it, and after a power-down it reads the
charge of the whole pause. The soft reset that the specification asks for lifts a dark pixel's
reset level a little on every line, so the dark lines after it read tens of LSB high until the
level is back. The wakeup bench converts through the inject path and does not see this.

**Fix:** none in the circuit; no requirement is missed. The datasheet's Timing section limits
the sentence to the inject path and states the pixel's case as failing, with no number of lines,
since no project run gives one. The design review carries the case as S12.
