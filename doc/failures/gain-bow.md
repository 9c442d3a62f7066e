# Gain bench bow of 1.19 LSB at 75 mV

**Seen in:** `signoff sim signoff/bioslope.toml gain --corner ff_hot -j 1 --at vdd=3.45 --at
temp=85`, schematic, after the sampling-order change: codes 33, 224, 417 and 1058 at 0, 75,
150 and 400 mV, so the 75 mV code sits 1.19 LSB below the line through the end points.
ss_cold (3.15 V, 0 C) gave -1.00 LSB at 75 mV, and tt at most 0.88 LSB at any of its four
supply and temperature points.

**Cause:** quantization, not the comparator. The bow of three integer codes can be off by
up to 0.5 LSB from the middle code and 0.5 LSB spread over the two end codes. The same runs'
comparator crossing times (RUN start to CMP rising, in clock periods, from each run's
`gain.log`) give the bow without it:

| Run | Bow at 75 mV | Bow at 150 mV |
|---|---|---|
| ff_hot, 3.45 V, 85 C | -0.42 LSB | -0.41 LSB |
| ss_cold, 3.15 V, 0 C | -0.23 LSB | -0.13 LSB |
| tt, worst of four points | -0.41 LSB | -0.42 LSB |

Later runs of the other supply and temperature points, with the crossing-time bow printed by
the bench, stayed within 0.69 LSB. The largest was at ff_hot, 3.15 V and 85 C: -0.64 and -0.69 LSB from
the crossings, -1.00 and -1.00 LSB from the codes.

Before the change the bow was 1.75 LSB at 150 mV, from the input pair sampling INP while INN
held another level. Both stores now sit at the column level with the pair balanced when SHS
opens, and the pair is balanced again at the crossing, so the gate charge on INP is nearly the
same at both instants.

**Fix:** the gain bench prints the crossing-time bow beside the code bow
(`bow_75mv_crossing_lsb`, `bow_150mv_crossing_lsb`).
