# Channel model

`model/bioslope_model.sv` is a real-number SystemVerilog model of the analog channel
(column, CDS stores, ramp and comparator) for Icarus (`iverilog -g2012`). It takes the
logic's 1.2 V controls and the column levels and drives CMP. The logic itself is not
modelled: benches put the RTL around it (`benches/model/model_top.sv`).

## Equations

The stores take the column level when SHS and SHR open. During RUN, INN falls from the
stores' difference plus the pedestal at the trimmed slope S, and INP moves by the input
pair's kick. The comparator's output rises at

    t = (dV + e_store(dV) + P - e_kick(dV) + e_bow(dV) + V_os) / S + t_d

after the edge that raises RUN, with

    S = S_u (124 + TS)
    P = S T (p_0 + p_1 TO)

where T is the 5 ns clock period. The code is floor(t / T), as the counter gives it once
the synchroniser's two flops are taken off, and at least 4, because the logic holds the
latch in reset for the first 4 periods of RUN. With no rise within the run the code is the
run length less one (1087) and the overflow flag is set. The level terms are interpolated
linearly between their values at dV = 0, 75, 150 and 400 mV and extended along the end
segments beyond.

## Parameters

The parameter file is named by `+model_params=FILE` and holds one `name = value` a line.
A missing file, a missing, repeated or unknown name, or a line that does not read as a
number stops the simulation with `$fatal`. `tests/cases/model_example.params` is an
example with round figures.

| name | unit | taken from |
|---|---|---|
| `slope_unit_uv_ns` | uV/ns | INN slopes at TS = 0, 32 and 63, fitted through the origin in 124 + TS |
| `pedestal_step_periods` | periods | INN at the start of RUN less INP at the crossing, at TO = 0, 16 and 31 |
| `pedestal_base_periods` | periods | the same difference against slope at TS = 0, 32 and 63 (the pedestal scales with S, the injection does not) |
| `comparator_offset_mv`, `comparator_delay_ns` | mV, ns | time from INN = INP to CMP at the three slopes, fitted as V_os / S + t_d |
| `store_N_mv` | mV | stores' difference at the start of RUN less dV and P |
| `kick_N_mv` | mV | INP at the crossing less INP before the crossing |
| `bow_N_mv` | mV | what the straight ramp leaves over at the measured CMP rise (ramp curvature, INN's slope against the pair's state, delay against level) |

With these definitions the model meets the measured CMP rise exactly at the four levels at
TS = 32 and TO = 16. The level terms are taken at those words and applied at every word.

The pedestal is taken against INP at the crossing, not INP at the start of RUN. Between the
two, INP moves with the pedestal's size (by about 1 mV from TO = 0 to 31 at tt, through the
input pair's gate charge), while INP at the crossing stays put. Taken at the start of RUN, the
step came out 4 % short (2.06 against 2.15 periods), and the model's crossing at the trim
words (TO = 24) was 3.6 ns early.

## Interface

| port | direction | type | meaning |
|---|---|---|---|
| `pd sel rst shs shr tinj rrst step run lrst eq` | in | logic | the logic's 1.2 V controls |
| `ts[5:0]`, `to[4:0]` | in | logic | trim words, read when RUN rises |
| `v_pixel_reset`, `v_pixel_signal` | in | real | pixel's column levels in V; the signal level holds until RST is asserted while SEL is |
| `v_tinj` | in | real | VTINJ in V; the column follows it while TINJ is asserted |
| `cmp` | out | logic | high once INP > INN, cleared by LRST and PD |

The package `bioslope_model_pkg` holds the same equations for a bench that needs an
expected result without the RTL. `load(path)` or `load_from_plusarg()` reads a parameter
file, and `crossing_ns(ts, to, v_reset, v_signal)`, `expected_code(ts, to, v_reset,
v_signal, run_length)` and `expected_overflow(...)` give the CMP rise after RUN, the code and
the overflow flag.

## Block simulations

The `inl` and `agree` benches (`benches/model/`) simulate eight front ends at the corner.
Each has its own bias cell, rampgen, storage and comparator with a flop as its load, and the
channel's column: the column load with its 3 uA sink and inject switch, and a deselected
pixel. The tester drives VTINJ through 1 kOhm, as in the conversion decks. Every control and
trim bit comes through a level shifter from a 1.2 V source with 200 Ohm and 0.2 ns edges.

The controls follow the sequencer from the opening of SHS on. VTINJ steps from the signal to
the corner's reset level in 20 ns, 50 T after SHS opens (the middle of RST). RRST opens 249 T
and SHR and TINJ 250 T after SHS, and STEP then runs for 20 T before RUN. A deck starts from
an operating point, which stands for the channel's 2 us of power before its first START, so
every bias line has settled.

These details count. Fronts with the column through 20 kOhm and 0.35 us from SHS to RUN read
at TS = 38 and TO = 14 a crossing 6.6 ns late at 0 mV and 11.7 ns early at 400 mV against
the channel, enough for 4 LSB between model and transistors (failure record "Model against
transistors: 4 LSB at full scale").

Five decks run in parallel threads, two fronts at most a deck, because fronts that switch at
different times force each other's time steps.

| front | dV | TS | TO |
|---|---|---|---|
| l0, l75, l150, l400 | 0, 75, 150, 400 mV | 32 | 16 |
| s0, s63 | 75 mV | 0, 63 | 16 |
| p0, p31 | 75 mV | 32 | 0, 31 |

## INL

The `inl` bench trims the model with the production procedure (codes at 0 and 300 mV
through VTINJ at 1.4 V, with TS = 32 and TO = 24). It then converts the corner's column
reset level less dV for dV from -2 to 1026 LSB, one conversion a step, with the logic's
RTL around the model. Each code must equal the one that the model's equations give. The
transition level of code N is the dV at which CMP rises N clock periods after RUN,
interpolated between neighbouring steps. INL is referred to the column input and taken
against the end-point line through the transition levels of the first code above zero input
and the code at full scale.

| corner | peak INL | code | run |
|---|---|---|---|
| tt | 0.96 LSB | 222 | `signoff sim signoff/bioslope.toml inl --corner tt` |
| ss_cold | 0.77 LSB | 223 | `signoff sim signoff/bioslope.toml inl --corner ss_cold` |
| ff_hot | 1.34 LSB | 224 | `signoff sim signoff/bioslope.toml inl --corner ff_hot` |

![Model INL at tt](model-inl-tt.png)

The figure comes from the model, with parameters from the block simulations of that tt run
(schematic leaves, extracted comparator), drawn by `doc/plots/inl.py` from its `inl.csv`.
The peak near 75 mV is the kink between the first two interpolation segments.

The row's planted fault diode-connects the ramp sink's cascode (its gate on its own drain
instead of VCN), so the ramp current falls as RAMP does. On a patched copy of the tree the
inl bench read 3.79 LSB at tt (code 414) and 33.4 LSB at ff_hot (code 391), both beyond the
limit, and 1.29 LSB at ss_cold.

One inl run took 95 s of CPU at tt, 95 s at ss_cold and 113 s at ff_hot (43 to 51 s wall
time on three threads, with the machine's load near 4).

## Agreement

The `agree` bench trims the transistor channel (schematic leaves, extracted comparator) at
27 C and converts 0 and 400 mV through VTINJ on the same die, beside the model trimmed by the
same procedure. It also converts on the model with the transistors' trim words. The figure is
the larger difference of the two.

| | TS | TO | code at 0 mV | code at 400 mV |
|---|---|---|---|---|
| transistors | 38 | 14 | 31 | 1053 |
| model, own trim | 38 | 14 | 31 | 1053 |
| model, transistors' words | 38 | 14 | 31 | 1053 |

The figure is 0 LSB (`signoff sim signoff/bioslope.toml agree --corner tt`). Both trims read
52 at 0 mV and 848 at 300 mV. The crossings after RUN, at the transistors' words, are
157.0 ns and 5265.5 ns on the model against 157.1 ns and 5265.0 ns on the transistors. At
the trim words they are 264.0 ns and 4241.4 ns against 264.2 ns and 4243.3 ns. Note that the
slope word sits near a rounding edge on this die (161.7 units for a span of 796 codes, where
795 would give 161.5), so one code less in the model's 300 mV reading would move its slope
word by one step and both codes at 400 mV by 6. Two runs took 220 s and 269 s of CPU (2.0
and 2.3 min wall time, load near 4).
