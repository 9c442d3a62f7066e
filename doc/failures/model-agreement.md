# Model against transistors: 4 LSB at full scale

**Seen in:** `signoff sim signoff/bioslope.toml agree --corner tt`. The transistors read
31 and 1053 at 0 and 400 mV (TS = 38, TO = 14). The model read 32 and 1057 after its own
trim (TS = 37, TO = 14), and 32 and 1050 with the transistors' words. The largest
difference was 4 LSB, where the specification allows 2. The trim readings already differed,
53 and 846 on the model against 52 and 848 on the transistors at TS = 32 and TO = 24.

**Cause:** two, found in turn.

The first lay in the front ends. We compared the time from RUN to the CMP rise in the
channel's decks with single fronts at the same words and level (all at tt, schematic leaves,
extracted comparator).

| at TS = 38, TO = 14 | 0 mV | 400 mV |
|---|---|---|
| channel (agree deck) | 157.10 ns | 5265.00 ns |
| model | 164.30 ns | 5254.63 ns |
| front as it was (20 kOhm column, 0.35 us from SHS to RUN) | 163.66 ns | 5253.35 ns |
| front with the channel's timing only | 163.64 ns | 5276.54 ns |
| front with the channel's column only | not run | 5263.13 ns |
| front with both | 156.94 ns | 5264.85 ns |

So the model followed its fronts, and the fronts were wrong. The ramp was not at fault: INN
fell at 78.40 uV/ns in the channel and in the front, over the slope window and over 4.5 us
of the 400 mV ramp alike. The stores were. At the start of RUN, INN stood 397.54 mV above
INP in the channel and 396.62 mV in the front at 400 mV, and 6.85 mV against 7.32 mV at
0 mV. With the column through 20 kOhm, INN was still 2 mV below the reset level when SHR
opened, 220 ns after the column step, at 400 mV only. With the longer hold that went away,
but the 20 kOhm source without the column load's sink and inject switch left the stores'
difference 0.5 mV high at 0 mV and 0.9 mV high at 400 mV. The two errors had partly
cancelled.

The second lay in the pedestal. With the fronts fixed, the model met the transistors' words
exactly (31 and 1053) but its own trim read 52 and 847 and gave TS = 37, 6 LSB off at
400 mV. A front at the trim words (TS = 32, TO = 24, VTINJ at 1.4 V) read 264.16 ns and
4243.22 ns, against 264.16 ns and 4243.29 ns in the channel's trim deck, where the model
gave 260.59 ns and 4238.02 ns. The crossings of the fronts p0, l75 and p31 moved by 2.15
periods per TO step, but the pedestal fit gave 2.06. It took the stores' difference against
INP at the start of RUN, and INP there rose by 0.97 mV from TO = 0 to 31, while INP at the
crossing stayed at 1.3125 V.

**Fix:** the fronts now carry the channel's column (column load, inject switch from VTINJ
driven through 1 kOhm, deselected pixel) and the sequencer's timing from SHS on, so SHR opens
1 us after the column step and RUN starts 1.35 us after SHS opens. The pedestal is fitted
against INP at the crossing. After both, `agree` at tt reads 31 and 1053 on the transistors,
on the model with its own trim (TS = 38, TO = 14) and on the model with the transistors'
words, so the figure is 0 LSB. The model's trim reads 52 and 848, and its crossings at the
trim words are 263.96 ns and 4241.39 ns.

The inl figures after the fix are 0.96 LSB at tt, 0.77 LSB at ss_cold and 1.34 LSB at
ff_hot. An agree run took 220 to 269 s of CPU and an inl run 95 to 113 s.
