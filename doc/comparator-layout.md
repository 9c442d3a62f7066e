# Comparator layout

The comparator is drawn to fit one column slice of the array, 64 um wide. It is 53.9 um wide
and 237.2 um tall (12,783 um2), in seven rows of the kit's generated devices stacked in y.
`layout/comparator.tcl` draws it in Magic, `layout/extblock.py` adds EXTBlock over the rppd
bodies, and `make layout` runs both. The layout follows the schematic (`cells/comparator.sch`) device for device, with the
same ports (VDDA VDDL INP INN IBC EQ LRST PD OUT VSS), and every device keeps nf = 1.

![comparator layout](comparator-layout.png)

## Floorplan

Rows from the bottom up:

| row | devices | drawn |
|---|---|---|
| 1 | latch output: M24 to M31, M34, M40 | upright |
| 2 | latch: M20 to M23, M27, M35, M36, M39 | upright |
| 3 | tails M3 and M4, SETB pull-up M5 and M38, M18, M19, M32, M33 | upright |
| 4 | second stage M11 and M12 with its loads R3 and R4, decision pair M13 and M14, its mirror M15 and M16, M17 | upright |
| 5 | input pair M6 to M9 between dummies D1 and D2, tail switch M47 between M7 and M8, first-stage tails M2 and M37 | upside down |
| 6 | first-stage loads R1 and R2, equalizer M10 | upside down |
| 7 | bias mirror M1, M43 to M46 | upright |

Each load resistor of the schematic (R1 and R2 95 um long, R3 and R4 77.68 um) is drawn as
four rppd segments in series, which LVS merges back into one.
Rows 4 to 6 are mirrored about the slice's centre line, and the devices in their right halves
are drawn as mirror images (`sideways`) of those in the left halves.

Every device's drain, gate and source leave on one side of it, and its guard ring on the
other. A band of horizontal Metal4 tracks runs along each side of each row, one track per
net, and the terminals reach their tracks on straight Metal3 wires. A net with tracks in more
than one band gets a vertical Metal5 riser on a 0.8 um grid. Two choices keep the wiring
short:

- The second stage (row 4) is upright and the input pair (row 5) upside down, so both face
  the same gap. OUT1 joins the pair's drains to the second stage's gates across it on a
  short riser, and OUT2, DA and DB stay inside row 4's own band. OUT1 then rises over the pair
  to its loads in row 6.
- The devices of a row are aligned at their terminals' side, so a short device next to a
  tall one reaches the band on a short wire. Only the guard rings, which carry supplies and
  tails, run the height of a row.

## Symmetry

The input pair is ABBA (M6 M7 M8 M9) between the dummies D1 and D2, with M8, M9, D2 and M37
drawn as mirror images of M7, M6, D1 and M2. The equalizer M10 sits in row 6 between the two
load strings, so the pair's row holds nothing but the pair, its dummies, its tails and the
tail switch.

The first-stage tail is split while EQ is high. M2 feeds the A half (M6 and M9) on TAIL1P,
M37 feeds the B half (M7 and M8) on TAIL1, and M47 joins the two nets once EQ falls. M47 is
one 40 um device on the centre line, between M7 and M8, so the pair stays a common centroid
and both halves reach M47 over the same distance. Its own drain (TAIL1) is on the left of
the line and its source (TAIL1P) on the right, the one asymmetry that a single device brings. It is 40 um tall against the pair's 24 um,
which makes the pair's row 16 um taller than before. Splitting it into two mirrored 20 um
halves would have kept the row's height, but would also have changed the schematic. Every
pair device keeps its body on TAIL1, and M47 has its own VDDA guard ring like M2 and M37. The
dummies stay on TAIL1.

INP and INN, OUT1N and OUT1P, OUT2N and OUT2P, and TAIL1P and TAIL1 are drawn as pairs:

- Both tracks of a pair have the same length and are mirror images about the centre line,
  each track covering its own terminals and the image of its partner's.
- A pair's two tracks lie next to each other between two VDDA shield tracks, so each net
  has its partner and VDDA as neighbours.
- Both nets' Metal3 wires run to the farther of the two tracks, so the wires beside them
  have equal length.
- OUT1N and OUT1P have risers at mirrored positions, with two free grid places on each side.
  TAIL1 has a riser to its guard-ring track above the row, and TAIL1P, which has a single
  track, runs that track out to the riser's mirrored place instead.

The tail pair is the outermost pair of its band, so the input and first-stage tracks kept the
places that the kick bench was tuned on.

## Parasitics

From the extracted netlist of `signoff run signoff/comparator.toml -j 2` at commit ae13e8f
(Magic, capacitance only), printed with `make parasitics`. A column gives the capacitance
from each net to the drain that it drives as a gate (INP and OUT1N through M6 and M9,
for example).

| net | to VSS (fF) | to VDDA (fF) | to its partner (fF) | its drain | to its drain (fF) | total (fF) |
|---|---|---|---|---|---|---|
| INP | 0.447 | 2.153 | 1.991 | OUT1N | 2.624 | 13.856 |
| INN | 0.467 | 2.115 | 1.991 | OUT1P | 2.757 | 14.088 |
| OUT1N | 4.854 | 4.547 | 2.618 | OUT2P | 1.721 | 37.055 |
| OUT1P | 3.151 | 5.219 | 2.618 | OUT2N | 1.614 | 37.550 |
| OUT2N | 2.360 | 1.488 | 0 | DB | 0.641 | 13.159 |
| OUT2P | 2.440 | 1.203 | 0 | DA | 0.565 | 12.993 |

INN carries 0.23 fF (1.7 %) more than INP, against 11.88 and 10.02 fF in the single-row
layout of commit 59f0ce0 and 12.57 fF on both in the folded layout before the tail split
(commit cf0c83c). Each input now couples to two tail nets, its own half's source and the
pair's common body, and the sums match: INP has 2.67 fF to TAIL1P and 3.76 fF to TAIL1
(6.43 fF), INN 0.11 fF to TAIL1P and 6.34 fF to TAIL1 (6.45 fF). Most of the difference is
the 0.13 fF between the couplings to the drains (2.62 against 2.76 fF), which the layout
before the split had too, and 0.06 fF more from INN to the bias line IBL. INN sees 0.02 fF
of EQ, INP none.

The first-stage outputs carry 37.1 and 37.6 fF, about 2.5 fF more each than before, because
their risers now climb past the taller row. TAIL1 carries 97 fF and TAIL1P 50 fF. TAIL1 is
the larger because it holds the guard rings of the whole pair, the dummies and M37.

The whole wiring capacitance is 604 fF, against 529 fF before the split and 654 fF in the
single-row layout. The rppd bodies come out of the extraction as floating nodes of about
5 fF each to VSS, which load nothing.

## Delay

The comparator alone on its extracted layout (`signoff run signoff/comparator.toml -j 2`,
commit ca57637, with M19 at 2 um), at the worse end of the column range:

| corner | 0 C | 85 C |
|---|---|---|
| ss_cold | 15.58 ns | 16.77 ns |
| tt | 14.83 ns | 15.89 ns |
| ff_hot | 14.39 ns | 15.25 ns |

With M19 at 0.5 um the same run gave 16.43 ns at ss_cold and 85 C (commit ae13e8f), before
the split 16.23 ns, and the single-row layout 18.10 ns. On the schematic the split costs 0.03 ns there (failure note "No operating point
for a block deck with the tail switch on TAIL1"), so most of the 0.2 ns comes from the longer
OUT1 risers. The same run checks DRC (0 errors), LVS (49 devices and 10 ports matched) and
the planted gate-wire fault (caught by LVS).

In the channel's own benches, with the comparator extracted and every other block from its
schematic (`signoff sim signoff/bioslope.toml BENCH --corner CORNER -j 2`, commit ae13e8f,
M19 still 0.5 um; with M19 at 2 um the kick read 0.0067 fC at ss_cold and 0.0100 fC at ff_hot
on ca57637):

| bench | ss_cold | tt | ff_hot | before the split (cf0c83c) |
|---|---|---|---|---|
| comp_delay, worse of 0 and 85 C | 16.53 ns | 15.47 ns | 14.60 ns | 16.34, 15.31, 14.45 ns |
| comp_drift, 0 to 85 C | 1.04 ns | 0.94 ns | 0.80 ns | 1.13, 1.00, 0.84 ns |
| kick onto the INN store | 0.0068 fC | | 0.0105 fC | 0.0057 fC, 0.0087 fC at ff_hot |

The peak INL at ff_hot (`signoff sim signoff/bioslope.toml inl --corner ff_hot -j 2`, commit
ae13e8f, model parameters from block simulations with the extracted comparator) is 0.15 LSB,
against 0.17 LSB with the schematic comparator.

The zero and channel benches (`signoff sim signoff/bioslope.toml zero channel --corner
CORNER -j 2`, same commit, extracted comparator) kept their locked rows at ss_cold and
ff_hot:

| bench | ss_cold | ff_hot |
|---|---|---|
| zero code through VTINJ, eight dies | 32 to 34 | 31 to 34 |
| zero code of the dark pixel, eight dies | 31 to 33 | 35 to 38 |
| channel, near zero | +0.00 LSB | -0.23 LSB |
| channel, full-scale pixel | -8.58 LSB | -3.34 LSB |

With the schematic comparator of the same commit, ff_hot read 31 to 33 through VTINJ and 35
to 37 for the dark pixel. The extracted netlist orders the comparator's devices differently,
so each die draws other mismatch for it, and the ranges are not compared die by die. The
nominal die at ff_hot (`--samples 0`) reads 31.45 through VTINJ and 35.62 for the dark pixel
with the extracted comparator, against 32.73 and 36.89 with the schematic one (crossing
times in clock periods). The
full-scale pixel at ss_cold read -5.53 LSB with the schematic comparator. There the trim
search chose slope word 39, and with the extracted comparator word 40, whose step is 0.64 %
of the slope, about 5 LSB at full scale. Both conversions near zero stayed within 0.05 LSB.

The active bench (`signoff sim signoff/bioslope.toml active --corner CORNER -j 2`, same
commit, extracted comparator) misses the locked row on hv PMOS voltages at ss_cold by
0.1 mV: the SET keeper M32 sees 0.1001 V beyond VDDA, against 0.0965 V with the schematic
comparator and 0.0646 V with the layout before the tail split. At ff_hot it reads 0.0913 V.
The failure note "Device voltage of the SET keeper with the split tail" has the figures.
