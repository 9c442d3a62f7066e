# INL from the input pair, not cut by the comparator alone

**Seen in:** `signoff sim signoff/bioslope.toml inl --corner ff_hot --schematic`, the model
with block simulations. The issue asks for INL at most 1.0 LSB at every corner, and the
comparator's input pair (about 60 fF of gate capacitance a side) was named as the cause.

**What was tried** (ff_hot, schematic, peak INL in LSB):

| Comparator | INL |
|---|---|
| as drawn before (commit 5e105df) | 1.46 |
| IBL mirror for the later stages (kept) | 1.46 |
| IBL mirror and PMOS cascodes on the pair's drains | 1.49 |
| as above, first-stage tail at 20 uA | 1.91 |

**Cause:** the model's level terms show what moves. Before, the INN store term (-1.9 mV at
zero to -15.4 mV at 400 mV) and the INP drag before the crossing (-0.2 to -10.3 mV) bent the
transfer. With the cascodes both got smaller and nearly cancelled, but the crossing-time
residual (the model's bow) went from -1.0 to +2.7 mV at 400 mV. At a large input the INN
half of the pair is off for most of the ramp, its drain under the cascode drifts down
with no current, and it comes back through C_gd when that half turns on, so INN is kicked
late in the ramp by an amount that grows with the level. A smaller tail current puts the
pair deeper in weak inversion but lowers the first stage's gain, and the bow grew further.

**Left open:** the pair's capacitance can only shrink against the offset budget (1.42 mV
of 1.7 mV over 100 dies today), and storing the offset is not possible with the present
sequence (`doc/comparator-offset.md`). The INL row (1.5 LSB) stays met.
