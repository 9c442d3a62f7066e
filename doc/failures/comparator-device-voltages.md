# Comparator devices beyond their supplies while converting

**Seen in:** `signoff sim signoff/bioslope.toml active --corner tt -j 1`, schematic, with the
level shifters already mended (see `level-shifter-dips.md`). Largest voltages of each class
from the end of power-up on, and how far they go beyond the class's supply:

| Class | Largest abs(V_GS) | Largest abs(V_DS) | Beyond | Device |
|---|---|---|---|---|
| hvn | 3.346 V | 3.349 V | 0.049 V | xcmp.xm26 (V_GS), xramp.xmrin (V_DS) |
| hvp | 3.342 V | 3.641 V | 0.341 V | xcmp.xm25 |
| lvn | 1.465 V | 1.219 V | 0.265 V | xcmp.xm31 (V_GS), xls_rst.xm2 (V_DS) |
| lvp | 1.463 V | 1.238 V | 0.263 V | xcmp.xm30 |

At ss_cold the same rows read 0.040, 0.311, 0.252 and 0.251 V, and at ff_hot 0.055, 0.297,
0.226 and 0.223 V, with the same comparator devices. In power-down every class stays at its
rails (0 V beyond at tt and ss_cold). The hv NMOS row is met. The other three miss the 0.1 V limit in the comparator alone: the
latch's series PMOS M25 (Q against NOR2) and the output inverter M30 and M31, whose gate QL
swings past VDDL. Every level shifter device stays within 0.02 V of its rails.

**Cause:** QL and Q went past their rails through the C_gd of the devices that drive them,
and NOR1 and NOR2, the nodes between the latch's series PMOS, float while both devices are
off, so the SET and LRST edges pushed them about 0.3 V above VDDA.

**Fix:** MOS capacitance on Q, QB and QL (M34 to M36), and 4 by 4 um hv NMOS gates on NOR1
and NOR2 (M39, M40), drawn in the layout too. `signoff sim signoff/bioslope.toml active
--corner tt,ss_cold,ff_hot -j 3`, with the extracted comparator, then gave at most 0.080 V
(hvp, ff_hot) and 0.083 V (lvn and lvp, ss_cold) beyond the supplies.
