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

**Cause, from the waveforms:** a scratch copy of the same deck that saved the latch's nodes
(schematic comparator, ss_cold) shows SETB falling at about 1.5 V/ns while EQ and LRST are
already high, as DB rises to 1.2 V. SET is held at VSS only by M19, 0.5 um wide, and the keeper
M32 (0.5 x 16 um, on, with its channel at SETB) couples a few femtofarads from SETB onto SET.
About 7 uA through M19's 13 kOhm puts SET 0.1 V below VSS until the inverter switches. A weaker
M17 (2 um instead of 4 um) made it worse (0.103 V), so the edge's speed is not the lever.

**Fix:** M19 is 2 um wide, so it holds SET with a quarter of the resistance. On the schematic
comparator at ss_cold, `signoff sim signoff/bioslope.toml active --corner ss_cold --schematic`
read 0.056 V (hvp) and 0.043 V (hvn) instead of 0.097 and 0.096 V. The inverter trips a little
later, and the delay at ss_cold and 85 C went from 12.31 to 12.79 ns on the schematic and
16.43 to 16.77 ns extracted (`signoff run signoff/comparator.toml -j 2`, SIGNOFF PASS, layout
still 53.9 um wide).
