# First conversion after a power-down from rest reads 3 LSB high

**Seen in:** `signoff sim signoff/bioslope.toml wakeup --corner tt`, schematic: the conversion
started 2 us after enable, from a channel that had been at rest, reads 31 against the settled
28. Conversions after a power-down of 1 us are within 1 LSB at once. Every trimming bench
showed the same 3 LSB, because its zero-input reading was the first conversion after power-up.

**Cause:** at rest both stores and the ramp have run down. When the ramp rises to its rest
level V_A at enable, C_R carries INN about 0.3 V above the column level. The first SHR then
moves INN down by that much in one step. The comparator's input pair couples about 0.5 % of
the step onto INP, which already holds the signal on C_S, so INN - INP at the start of RUN is
about 1 mV too large. The same step kicks the ramp node through C_R. The follower that sets
V_A can only source current, and its only pull-down was the ramp sink's 0.8 uA, so V_A took
0.5 us a time constant to recover and was still 5.8 mV low when SHR opened.

**Fix so far:** MVB in the ramp generator adds a pull-down of about 6 uA on V_A, so the ramp
node is back within 0.2 mV before SHR opens (hand run of five conversions at tt). The INP
kick remains. The wakeup bench's cold start (`signoff sim signoff/bioslope.toml wakeup`, one
run a corner, schematic) then read +2 LSB at tt, +3 LSB at ss_cold and
-4 LSB at ff_hot against the settled code, so the wake-up row stays open. The benches that trim or read a zero code now
run one conversion first and do not read it, as a test program does after power-up.

**Fix to try:** keep INN near its working level through power-down, or have the sequencer
close SHR during the first SEL after enable while SHS is still to come, and check that the
kick then left on INP is below 0.5 LSB over the whole input range.
