# Device voltage of the SET keeper with the split tail

**Seen in:** `signoff sim signoff/bioslope.toml active --corner ss_cold -j 2` on commit
ae13e8f, with the extracted split-tail comparator. The locked row `device_voltage_hvp` read
0.1001 V against its 0.1 V limit. The largest |V_GS| of an hv PMOS is on the SET keeper M32
(gate SET, source VDDA), 3.2501 V at 3.025 us, so SET goes about 0.1 V below VSS there.
`device_voltage_hvn` read 0.0987 V, on M22 (gate SET) as well.

The same bench on the other netlists, at ss_cold:

| comparator | hvp beyond VDDA | hvn beyond VDDA |
|---|---|---|
| before the tail split (5716c4d), schematic | 0.0465 V | 0.0434 V |
| before the tail split (5716c4d), extracted | 0.0646 V | 0.0576 V |
| split tail (ae13e8f), schematic | 0.0965 V | 0.0960 V |
| split tail (ae13e8f), extracted | 0.1001 V | 0.0987 V |

At ff_hot the extracted split-tail comparator reads 0.0913 V (hvp) and 0.0800 V (hvn).

**Cause:** a scratch copy of the ss_cold active deck that saved the latch's nodes shows the
dip at the start of a conversion, when EQ and LRST rise together. The first-stage outputs
leave their rails and SETB falls from 3.15 V within a few ns. Before the inverter M18 and
M19 switches, SETB's edge pulls SET down to -0.100 V at 3.025 us, most likely through the
inverter's gate-drain capacitance and the 2.4 fF of wiring between the two nets. SET then
rises to VDDA. With the split tail the dip grew by 50 mV on the schematic, and the drawing
adds 3.6 mV. The latch rows were not redrawn for the split.

**Not fixed:** the row misses at ss_cold on the extracted layout. Moving SET's track away
from SETB's would take back part of the drawing's 3.6 mV, which leaves no margin. A slower
SETB edge, or a stronger hold on SET while it is low, is a change to the schematic.
