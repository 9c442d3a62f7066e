# Ramp generator slow to wake with the pedestal in stacks

**Seen in:** `signoff sim signoff/bioslope.toml ramp --corner ff_hot --samples 0` on the first cut
of the stacked pedestal (every TO bit built from stacks of five 3 um by 7.5 um units), schematic:
`wake_us = 6.24` and an error of -275 LSB 1.5 us after enable, where the earlier cells gave
2.12 us and -5.1 LSB.

**Cause:** a stack carries a fifth of a unit's current on five units' gate area, so the 31 steps
put about 3,500 um2 of gate on PG against 450 um2 before. PG sits near VDDA in power-down and
slews down on I_T (3.9 uA) after enable. In a bench of bias and rampgen alone at tt, waking with
RAMP held at 1.1 V, the sink current was still 11 % short 3 us after enable.

**Fix:** the two upper bits take whole units where they can: TO3 is three stacks and one unit,
TO4 one stack and three units, which cuts PG's pedestal gate to 1,330 um2. The same bench then
settled within 0.2 % 3 us after enable. The bit weights are 7.94 and 15.81 steps instead of 8 and
16, because a stack carries 0.2026 of a unit rather than 0.2, which leaves a step of 0.87 between
TO = 15 and 16 (0.26 LSB short). A kick capacitor from PG to PD (1.35 pF) took the error 1.5 us
after enable from 15 % to 3 % in the same bench but was left out, since the whole units already
bring the settling inside the conversion's own lead time.
