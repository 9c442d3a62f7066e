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

**Cause:** not found. The schematic change of the split tail moved the figure by 50 mV and
the drawing adds 3.6 mV to it. The latch rows were not redrawn for the split, and SET keeps
its 2.4 fF to SETB and 1.9 fF to QB.

**Not fixed:** the row misses at ss_cold on the extracted layout. The next step is a deck
that saves SET, SETB, QB and PD around 3 us, to find the edge that pulls SET below ground.
