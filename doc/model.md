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
linearly between their values at the fitted levels (0, 25, 50, 75, 110, 150, 200, 275 and
400 mV from the block simulations) and extended along the end segments beyond.

## Parameters

The parameter file is named by `+model_params=FILE` and holds one `name = value` a line.
The level terms are named by their level in whole millivolts (`store_110_mv`), so a file
sets its own levels, from two up to 32, in any order. A missing file, a missing, repeated
or unknown name, a level that lacks one of its three terms, or a line that does not read as
a number stops the simulation with `$fatal`. `blocks.write` refuses the same faults before
it writes. `tests/cases/model_example.params` is an example with round figures at four
levels.

| name | unit | taken from |
|---|---|---|
| `slope_unit_uv_ns` | uV/ns | INN slopes at TS = 0, 32 and 63, fitted through the origin in 124 + TS |
| `pedestal_step_periods` | periods | INN at the start of RUN less INP at the crossing, at TO = 0, 16 and 31 |
| `pedestal_base_periods` | periods | the same difference against slope at TS = 0, 32 and 63 (the pedestal scales with S, the injection does not) |
| `comparator_offset_mv`, `comparator_delay_ns` | mV, ns | time from INN = INP to CMP at the three slopes, fitted as V_os / S + t_d |
| `store_N_mv` | mV | stores' difference at the start of RUN less dV and P |
| `kick_N_mv` | mV | INP at the crossing less INP before the crossing |
| `bow_N_mv` | mV | what the straight ramp leaves over at the measured CMP rise (ramp curvature, INN's slope against the pair's state, delay against level) |

With these definitions the model meets the measured CMP rise exactly at every fitted level
at TS = 32 and TO = 16. The level terms are taken at those words and applied at every word.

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

The `inl` and `agree` benches (`benches/model/`) simulate fifteen front ends at the corner.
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

Eight decks run in two parallel threads, two fronts at most a deck, because fronts that
switch at different times force each other's time steps. The fitted levels leave out 250,
300 and 325 mV, where the agree bench checks the model.

| front | dV | TS | TO |
|---|---|---|---|
| l0, l25, l50, l75, l110, l150, l200, l275, l400 | 0 to 400 mV | 32 | 16 |
| s0, s63 | 75 mV | 0, 63 | 16 |
| p0, p31 | 75 mV | 32 | 0, 31 |

Fronts at 50 mV and below can cross inside the window where INN's slope is measured, so they
take the slope of l75.

### Fit quality

Every fit prints a figure of its quality. The inl bench prints each one at its worst over
the corner's set and the trim condition's (`fit_slope_fit_pct` and so on), and each has a
row of the project's own at every corner (`model_fit_slope`, `model_fit_pedestal`,
`model_fit_pedestal_scale`, `model_fit_comparator` and `model_fit_knots`), so a bad fit
fails the sign-off. The bench itself carries on, so that the INL row still reads its
figure. A bench that stops gives the row no value, which signoff counts as an error and not
as the catch of a planted fault.

| figure | bound | what it checks |
|---|---|---|
| `slope_fit_pct` | 0.5 % | the three slopes against one unit of 124 + TS (a trim step is 0.64 %) |
| `pedestal_fit_lsb` | 0.5 LSB | the three pedestal differences against a line in TO |
| `pedestal_scale_fit_lsb` | 0.5 LSB | the three differences against a line in the slope |
| `comparator_fit_ns` | 0.5 ns | the three delays against V_os / S + t_d |
| `knot_error_lsb` | 0.5 LSB | each inner level's terms against the straight line through its neighbours |

The first four are the largest distance of a point from its least-squares line. Half an
LSB is where a three-point line would move a trimmed zero code by one. The knot figure is
what the model would be wrong by at a level if that level were left out, so a figure near
the bound means the levels are too far apart for straight segments.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `slope_fit_pct` | 0.009 | 0.031 | 0.072 |
| `pedestal_fit_lsb` | 0.048 | 0.057 | 0.077 |
| `pedestal_scale_fit_lsb` | 0.007 | 0.010 | 0.040 |
| `comparator_fit_ns` | 0.030 | 0.032 | 0.033 |
| `knot_error_lsb` | 0.21 | 0.19 | 0.17 |

These are the inl runs of the INL table below, each at its worst over both sets.

### Trim condition

The tester trims every die at 27 C and nominal supplies, whatever corner it runs at later.
So the model is trimmed on block parameters fitted at the corner's process at 27 C, 3.3 V
and 1.2 V, with the tester's reset level of 1.4 V on VTINJ, and it converts on parameters
fitted at the corner itself. The trim reads only at 0 and 300 mV, where the model takes its
terms from the levels at 0 mV and at 275 and 400 mV, so the trim's set leaves out the
levels at 110, 150 and 200 mV (`blocks.TRIM_DECKS`) and has no knot figure. At tt the corner
is the trim's condition and one set serves both, fitted at the column's reset level of
1.394 V rather than 1.4 V.

Before this change the model was trimmed on the corner's own parameters, so at ff_hot it
trimmed on an 85 C ramp that the tester never sees. The agree bench then read 3 LSB at
ff_hot (failure record "Model trimmed at the corner's temperature").

## INL

The `inl` bench trims the model with the production procedure (codes at 0 and 300 mV
through VTINJ at 1.4 V, with TS = 32 and TO = 24) on the trim condition's parameters. It
then converts the corner's column reset level less dV for dV from -2 to 1026 LSB, one
conversion a step, with the logic's RTL around the model and the corner's own parameters.
Each code must equal the one that the model's equations give. The transition level of code
N is the dV at which CMP rises N clock periods after RUN, interpolated between neighbouring
steps. INL is referred to the column input and taken against the end-point line through the
transition levels of the first code above zero input and the code at full scale.

| corner | TS | TO | peak INL | code | CPU |
|---|---|---|---|---|---|
| tt | 24 | 15 | 0.12 LSB | 419 | 148 s |
| ss_cold | 39 | 15 | 0.10 LSB | 545 | 266 s |
| ff_hot | 10 | 16 | 0.17 LSB | 544 | 279 s |

Runs: `signoff sim signoff/bioslope.toml inl --corner CORNER --schematic -j 2` on commit
01a9508, schematic leaves and schematic comparator, no mismatch. The CPU time is that of the
whole command, with two block simulations at a time. The comparator's first-stage tail is
split while EQ is high, so SHR opens on an INN half in the same state at every level
(`doc/failures/comparator-inl-capacitance.md`). Before that, on commit eeae8be with the
extracted comparator, the same bench read 0.96, 0.77 and 1.45 LSB at tt, ss_cold and
ff_hot, with the peak near 75 to 110 mV, and the CI run of 9078071 read 1.04, 0.81 and
1.48 LSB. The bow came from the INN half's gate charge when SHR opened, which bent with the
signal as that half turned off (`doc/linearity.md`). The slope words are 7 lower than on
9078071 at every corner, because the straight part of that charge, a gain of about 5 %, is
gone as well.

![Model INL at tt](model-inl-tt.png)

The figure comes from the model, with parameters from the block simulations of the tt run
in the table (commit 01a9508, schematic comparator), drawn by `doc/plots/inl.py` from its
`inl.csv`.

The row's planted fault diode-connects the ramp sink's cascode (its gate on its own drain
instead of VCN), so the ramp current falls as RAMP does. On a copy of commit 1ee1611 with the
patch applied the inl bench read 4.82 LSB at tt (code 735), beyond the limit, and its knot
figure read 2.16 LSB, so `model_fit_knots` failed too. At ff_hot the model, trimmed at 27 C,
never crossed at 384.8 mV within the 1088-period run, and the bench stopped with that error
(its knot figure was 24.6 LSB). Before the trim condition was modelled the same fault read
33.4 LSB at ff_hot.

## Agreement

The `agree` bench trims the transistor channel (schematic leaves, extracted comparator) at
27 C and nominal supplies and converts 0, 250, 325 and 400 mV through VTINJ at the corner on
the same die. Beside it the model is trimmed by the same procedure on the trim condition's
parameters, and converts the same levels on the corner's own parameters, once with its own
words and once with the transistors'. Two figures come out.

| figure | levels | row |
|---|---|---|
| `model_error_lsb` | 0 and 400 mV | `model_agreement`, 2 LSB at tt |
| `model_error_unfitted_lsb` | 250 and 325 mV, and the trim's reading at 300 mV | `model_agreement_unfitted`, 2 LSB at every corner |

None of the unfitted levels is a fitted one, so the second figure shows what the
interpolation between levels costs. Each figure is the largest code difference of either
trim.

| corner | words (transistors, model) | 0 mV | 250 mV | 325 mV | 400 mV | trim at 300 mV | fitted | unfitted | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 38/14, 38/14 | 31, 31 | 669, 669 | 861, 861 | 1053, 1053 | 848, 848 | 0 | 0 | 309 s |
| ss_cold | 53/14, 53/14 | 32, 32 | 672, 672 | 864, 864 | 1056, 1055 | 923, 923 | 1 | 0 | 429 s |
| ff_hot | 22/14, 22/14 | 30, 30 | 669, 670 | 862, 863 | 1054, 1055 | 773, 773 | 1 | 1 | 423 s |

Codes are transistors first, then the model with its own trim (which found the same words
at every corner, so the codes on the transistors' words are the same). Runs:
`signoff sim signoff/bioslope.toml agree --corner CORNER` on commits 75befd2 (tt) and
67c0e87 (ss_cold, ff_hot), which differ only in tests. On commit 5e105df the bench read
0 LSB at tt, 1 LSB at ss_cold and 3 LSB at ff_hot in 192, 180 and 170 s. The CPU time has
grown by the two transistor conversions between the fitted levels and by the longer block
list, and at ss_cold and ff_hot by the trim condition's blocks as well.
