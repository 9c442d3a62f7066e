# Ramp current late after power-down

**Seen in:** a bench of bias and rampgen alone, waking from power-down at tt with RAMP held at
1.1 V (the ramp bench's wake-up step), schematic. After the series stacks were removed, the sink
current was still zero 1.0 us after enable and 481 LSB short at 1.5 us.

**Cause:** strong inversion on units large enough for matching puts about 1 pF on each of RB
and PB in the bias cell and IBR, PG and NG in the ramp generator, and each of them slews on
0.2 to 5 uA from its power-down clamp. The nodes also come up one after another: PB waits for
RB, IBR for PB, VCN (fed from IBR through MK) and PG for IBR, and NG for PG.

**Fix:** the PMOS units of the bias cell went from 4 by 8 um to 3 by 6 um, and small MIM
capacitors couple the power-down edge onto the slow nodes (RB and PB from PDA and its inverse
in the bias cell, IBR, NG and VCN from an inverted PD in the ramp generator). Each kick is
sized to move its node about 80 % of the way at tt, and a diode node that is kicked too far
returns quickly on its own current. The same bench then gave -0.95 LSB at 1.5 us and -0.02 LSB
at 2 us after enable.

The 0.1 LSB in 1.5 us aimed for is still not met. With the final cells the ramp bench's wake-up
step prints `wake_us` (0.1 LSB) of 1.95 us at tt, 1.84 us at ss_cold and 2.12 us at ff_hot,
`wake_1lsb_us` of 1.64, 1.57 and 1.76 us, and an error 1.5 us after enable of -2.6, -1.8 and
-5.1 LSB (`build/sim-r5tt`, `build/sim-f-ramp-ss`, `build/sim-r5ff`). What is left is
small-signal settling with a time constant of about 0.15 us on IBR, VCN and PG. A kick on PG
from PD was tried and did not help. Raising IBR or shrinking the DAC units would shorten it, at
the cost of supply current or matching. The channel's wake-up row (a conversion within 2 LSB,
its RUN phase 3.1 us after START) is not at risk from it.
