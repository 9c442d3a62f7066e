# Level shifter nodes 0.55 V below VSS

**Seen in:** the active bench's largest gate voltages (3.82 V on an hv NMOS, 3.87 V on an hv
PMOS at VDDA = 3.3 V, tt, schematic), and again in a hand transient of one lsup driven like
the logic's outputs (0.2 ns edges through 1 kOhm, 10 fF on Y): X and XB went to -0.57 V at
tt, -0.55 V at ss_cold and ff_hot on every edge. The drain junctions of the pull-downs
clamped them there, so each edge injected into the substrate.

**Cause:** the low side of the latch was driven by nothing once its pull-down turned off.
Its cross-coupled PMOS was still off until the other side had flipped. Two charges landed on
it: the channel charge of the 4/0.45 pull-down that turned off, and the far node's 3.3 V
swing coupled through the gate of the 0.5/2 PMOS load whose gate it is. Halving the
pull-downs alone left -0.49 V at ss_cold, and MIM capacitance alone needed about 40 fF a node.

**Fix:** an hv NMOS keeper on each side (2/0.6, gates cross-coupled like the loads) holds the
low node at VSS until the other node has fallen below a threshold. The loads went to 0.3/1,
about the same strength with a third of the gate area, the pull-downs to 2/0.45, and a
2 x 2 um MIM capacitor sits on X and on XB. The same hand transient then gave, worst node
beyond its rail: 0.036 V at tt, 0.026 V at ss_cold, 0.055 V at ff_hot, and at most 0.030 V
at ss with 3.45 V, ff at 0 C with 1.08 V, and ss at 85 C. Y follows A within 1.3 ns rising
and 3.1 ns falling at ss_cold and VDDL = 1.08 V (3.9 ns at ss, 85 C).

In the whole channel (`signoff sim signoff/bioslope.toml active --corner X -j 1`, schematic)
the hv NMOS class then goes 0.049 V beyond VDDA at tt, 0.040 V at ss_cold and 0.055 V at
ff_hot (the shifter of SHS at ff_hot), and every level shifter device stays within 0.06 V of
its rails. The hv PMOS and lv rows still miss in the comparator (see
`comparator-device-voltages.md`).
