# INL from the input pair's gate charge on INN

**Seen in:** `signoff sim signoff/bioslope.toml inl --corner ff_hot --schematic`, the model
with block simulations. The issue asks for INL at most 1.0 LSB at every corner, and the
comparator's input pair (about 60 fF of gate capacitance a side) was named as the cause.

**What was tried on the comparator alone** (ff_hot, schematic, peak INL in LSB):

| Comparator | INL |
|---|---|
| as drawn before (commit 5e105df) | 1.46 |
| IBL mirror for the later stages (kept) | 1.46 |
| IBL mirror and PMOS cascodes on the pair's drains | 1.49 |
| as above, first-stage tail at 20 uA | 1.91 |

The model's level terms show what moves. Before, the INN store term (-1.9 mV at zero to
-15.4 mV at 400 mV) and the INP drag before the crossing (-0.2 to -10.3 mV) bent the
transfer. With the cascodes both got smaller and nearly cancelled, but the crossing-time
residual (the model's bow) went from -1.0 to +2.7 mV at 400 mV. At a large input the INN
half of the pair is off for most of the ramp, its drain under the cascode drifts down
with no current, and it comes back through C_gd when that half turns on, so INN is kicked
late in the ramp by an amount that grows with the level. A smaller tail current puts the
pair deeper in weak inversion but lowers the first stage's gain, and the bow grew further.
The pair itself can only shrink against the offset budget (1.42 mV of 1.7 mV over 100 dies).

## Cause

INN floats from the moment SHR opens, and its charge is kept until the crossing. At that
moment INN sits at the reset level while INP already holds the signal level, so the pair is
steered by the signal itself, and the tail node follows INP. The INN half's gate charge
therefore depends on the signal. At the crossing the pair is balanced again, with a gate
charge that is linear in the level, so whatever bend the charge had when SHR opened stays
in the transfer.

A scratch deck at ff_hot (schematic comparator of commit 59f0ce0, EQ and LRST high, IBC
sunk by an ideal 5 uA source, INN held at the 1.667 V reset level, INP swept slowly from
the reset level down by 400 mV) integrated the current into INN's source:

| dV (mV) | 25 | 50 | 75 | 110 | 150 | 200 | 275 | 400 |
|---|---|---|---|---|---|---|---|---|
| charge onto INN (fC) | 1.11 | 2.30 | 3.56 | 5.42 | 7.63 | 10.44 | 14.54 | 21.10 |
| off the end-point line (fC) | 0.21 | 0.33 | 0.40 | 0.39 | 0.28 | 0.11 | -0.04 | 0 |

The straight part is a gain error that the slope trim takes out. The 0.4 fC left near
75 to 110 mV moves INN by about 0.4 mV on its 1 pF, which is 1 LSB, the size and place of
the bow that the transistor linearity run shows at ff_hot (1.29 LSB at 75 mV,
`doc/linearity.md`). The same deck with both inputs swept together, the pair balanced as at
the crossing, gave a charge within 0.002 fC of a straight line.

## Fix

The first stage's tail is split in two while EQ is high. M2 feeds only the A half (INP) and
M37 only the B half (INN), and a 40 x 0.4 um PMOS (M47, gate on EQ, body on VDDA) joins the
two tails once EQ falls at the start of RUN. When SHR opens, the B half therefore carries
its own 20 uA with its gate at the reset level and its drain at the equalized level, which
is the balanced state at that level whatever INP holds. The scratch deck above with the tails
split gave at most 0.003 fC onto INN over the whole range. At zero input nothing changes,
because the two halves sit at the same level. The transients when the tails join at the start
of RUN don't matter, because only the states at SHR's opening and at the crossing enter
INN's charge balance. No new control is needed.

| Corner | INL before | INL with the split tail |
|---|---|---|
| tt | 1.04 | 0.12 |
| ss_cold | 0.81 | 0.10 |
| ff_hot | 1.48 | 0.17 |

INL before is from the CI run of 9078071 (extracted comparator). INL with the split tail is
from `signoff sim signoff/bioslope.toml inl --corner CORNER --schematic -j 2` on commit
01a9508, model with block simulations, schematic comparator. A first cut with M47's body on
TAIL1 read 0.17 LSB at ff_hot too, but its block decks found no operating point at tt
(`doc/failures/tail-switch-operating-point.md`).

The straight part of the old charge was a gain of about 5 %, and it went with the bend, so
every corner now trims 7 slope words lower: 24 at tt, 39 at ss_cold and 10 at ff_hot on the
nominal die, against 31, 46 and 17 on 9078071. The trim centre has to move by that much to
keep 8 words to either end over the dies.

## What the split costs

The first stage's outputs are better balanced during EQ, because each half now carries its
own 20 uA whatever its input. When EQ rises at the start of SHS, the decision stage flips
SETB low while the latch is held in reset, and the set inverter's output (SET) dips below
VSS on that edge. The active bench's hv rows read 0.095 V at ss_cold, 0.083 V at tt and
0.072 V at ff_hot with the split, against 0.047 V at ss_cold and 0.059 V at ff_hot before
(`signoff sim signoff/bioslope.toml active --corner CORNER --schematic`, schematic comparator,
on 01a9508 and 59f0ce0). The row's limit is 0.1 V, so it is met with little margin.

Every other row that the comparator can move was run on 01a9508 with the schematic
comparator, and each was met: zero code 31 to 34 over eight dies a corner, zero drift at most
0.59 LSB, gain error within 0.49 % in the eleven runs that gave a value, comparator delay
12.31 ns at ss_cold, its drift 0.44 ns, kick 0.0036 fC, wake-up 0 us, power-down current
28.8 nA, active power 0.543 mW, noise 236 uV, headroom 0.467 V, and model agreement 0, 1 and
1 LSB (fitted) and 1 LSB (unfitted) at tt, ss_cold and ff_hot. The offset over 100 dies at tt
is 1.43 mV sigma (`make offset`). The gain run at ff_hot, 0 C and 3.45 V stopped on
"Timestep too small" and its rerun at half the step cap read 0.10 %, but the sign-off voided
the run because the bench printed the first stop. The commit before the split stops there in
the same way.
