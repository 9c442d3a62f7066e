# First conversion after a power-down from rest read 3 LSB off

**Seen in:** `signoff sim signoff/bioslope.toml wakeup --corner tt`, schematic: the conversion
started 2 us after enable, from a channel that had been at rest, read 31 against the settled
28, and +3 LSB at ss_cold and -4 LSB at ff_hot. Conversions after a power-down of 1 us were
within 1 LSB at once. The benches that trimmed or read a zero code ran one conversion first
and did not read it, which a die in the system can't do: every exposure step starts from
power-down.

**Cause:** at rest both stores and the ramp have run down. The old sequence took the signal
onto C_S while C_R still held whatever INN had been left at, so the input pair was steered by
a different INN in the first conversion than in any later one, and its gate charge moved INP
by a different amount. When the ramp rose to its rest level V_A at enable, C_R also carried
INN about 0.3 V above the column, and the first SHR moved INN down by that much in one step.
MVB, a 6 uA pull-down on V_A in the ramp generator, was added so that V_A recovered from that
step before SHR opened. It fixed the ramp node but not the kick on INP.

**Fix:** the sequencer closes SHR together with SHS, with RRST closed and EQ high, and keeps
it closed until the reset sample is taken at the end of the SHR phase. Both stores therefore
sit at the column level with the comparator balanced when SHS opens, whatever they held
before, and the first conversion after power-down reads like every other. The warm-up
conversion is gone from every bench. The wakeup bench sweeps the delay from enable to START
for a cold start (one deck a delay, 0.5 to 2 us) and after a 1 us power-down (0 to 2 us), and
prints the shortest delay from which every conversion is within 2 LSB.

| Corner | Cold start, worst code error | Warm start, worst code error | wake_us |
|---|---|---|---|
| tt | 0 | 0 | 0.5 |
| ss_cold | 0 | 0 | 0.5 |
| ff_hot | 0 | 0 | 0.5 |

Figures from `signoff sim signoff/bioslope.toml wakeup --corner X -j 1`, schematic, the
shortest cold delay tried being 0.5 us. Every start read its corner's settled code (30 at tt,
33 at ss_cold, 31 at ff_hot) with a slope within 0.01 % of the settled one, because the 620 T
before RUN leave the bias lines 3.1 us to settle even at a delay of 0. The gain bench's bow
fell from 1.75 LSB to at most 0.88 LSB at 150 mV at tt (`signoff sim signoff/bioslope.toml
gain --corner tt -j 2`, all four supply and temperature points).

With the new order MVB is no longer needed. A copy of the tree with MVB deleted from the
ramp generator gave at ss_cold the same wake-up (0.5 us, every start within 0 LSB,
`wakeup --corner ss_cold -j 1`) and, at 3.15 V and 0 C, the same gain codes (33, 224, 417
and 1057), with crossing times within 0.08 T of the run with MVB (`gain --corner ss_cold -j 1
--at vdd=3.15 --at temp=0`), both on the schematic.

MVB was then removed from `cells/rampgen.sch`. On the schematic with the extracted
comparator, the ramp bench at tt, ss_cold and ff_hot gave the same trim-range figures as the
CI run of 9078071 (slope at TS = 0 and 63 within 0.07 %, start trim within 0.06 mV) and trim
words of 32, 46 and 17. The wakeup bench at ss_cold still read every start at its settled
code, the gain bench at ff_hot, 85 C and 3.15 V gave the same -0.68 % and the active bench
at tt drew 146.5 uA instead of 153.0 uA (0.484 mW).
