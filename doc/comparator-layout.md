# Comparator layout

The comparator is drawn to fit one column slice of the array, 64 um wide. It is 53.9 um wide
and 218.8 um tall (11,790 um2), in seven rows of the kit's generated devices stacked in y.
`layout/comparator.tcl` draws it in Magic, `layout/extblock.py` adds EXTBlock over the rppd
bodies, and `make layout` runs both. The schematic (`cells/comparator.sch`) and its ports
(VDDA VDDL INP INN IBC EQ LRST PD OUT VSS) are unchanged, and every device keeps nf = 1.

![comparator layout](comparator-layout.png)

## Floorplan

Rows from the bottom up:

| row | devices | drawn |
|---|---|---|
| 1 | latch output: M24 to M31, M34, M40 | upright |
| 2 | latch: M20 to M23, M27, M35, M36, M39 | upright |
| 3 | tails M3 and M4, SETB pull-up M5 and M38, M18, M19, M32, M33 | upright |
| 4 | second stage M11 and M12 with its loads R3 and R4, decision pair M13 and M14, its mirror M15 and M16, M17 | upright |
| 5 | input pair M6 to M9 between dummies D1 and D2, first-stage tails M2 and M37 | upside down |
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
load strings, so the pair's row holds nothing but the pair, its dummies and its tails.

INP and INN, OUT1N and OUT1P, and OUT2N and OUT2P are drawn as pairs:

- Both tracks of a pair have the same length and are mirror images about the centre line,
  each track covering its own terminals and the image of its partner's.
- A pair's two tracks lie next to each other between two VDDA shield tracks, so each net
  has its partner and VDDA as neighbours.
- Both nets' Metal3 wires run to the farther of the two tracks, so the wires beside them
  have equal length.
- OUT1N and OUT1P have risers at mirrored positions, with two free grid places on each side.

## Parasitics

From the extracted netlist of `signoff run signoff/comparator.toml` at commit cf0c83c
(Magic, capacitance only), printed with `make parasitics`. A column gives the capacitance
from each net to the drain that it drives as a gate (INP and OUT1N through M6 and M9,
for example).

| net | to VSS (fF) | to VDDA (fF) | to its partner (fF) | its drain | to its drain (fF) | total (fF) |
|---|---|---|---|---|---|---|
| INP | 0.500 | 1.681 | 1.539 | OUT1N | 2.627 | 12.567 |
| INN | 0.462 | 1.610 | 1.539 | OUT1P | 2.774 | 12.561 |
| OUT1N | 4.506 | 4.139 | 2.345 | OUT2P | 1.721 | 34.638 |
| OUT1P | 2.985 | 4.526 | 2.345 | OUT2N | 1.614 | 34.779 |
| OUT2N | 2.384 | 1.471 | 0 | DB | 0.641 | 13.159 |
| OUT2P | 2.449 | 1.203 | 0 | DA | 0.565 | 12.994 |

INP and INN now carry the same total (12.57 fF), against 11.88 and 10.02 fF in the single-row
layout of commit 59f0ce0, extracted the same way. INP couples 2.63 fF to OUT1N and INN
2.77 fF to OUT1P, against 4.12 and 2.68 fF before. The remaining 0.15 fF was there with M10
between M7 and M8 too (2.80 and 2.96 fF). Putting INN's and OUT1P's tracks nearer the row
brought it to 0.04 fF, but doubled the kick at ff_hot and stopped the kick deck at ss_cold,
so that order was not kept (failure note "Kick and a failed operating point from the order
of two tracks"). OUT1N has 1.5 fF more to VSS than
OUT1P, and OUT1P 1.3 fF more to IBL, because the next riser beyond the free places is VSS's
on one side and the bias line IBL's on the other. Both are quiet nets, and OUT1N and OUT1P
carry the same total within 0.4 %.

The whole wiring capacitance is 529 fF against 654 fF before. The rppd bodies come out of
the extraction as floating nodes of about 5 fF each to VSS, which load nothing.

## Delay

The comparator alone on its extracted layout (`signoff run signoff/comparator.toml -j 2`,
commit cf0c83c, 1 min 56 s wall and 3 min 29 s CPU for the whole run), at the worse end of
the column range:

| corner | 0 C | 85 C |
|---|---|---|
| ss_cold | 15.06 ns | 16.23 ns |
| tt | 14.32 ns | 15.29 ns |
| ff_hot | 13.81 ns | 14.54 ns |

The single-row layout gave 18.10 ns at ss_cold and 85 C. The same run checks DRC (0
errors), LVS (matched) and the planted gate-wire fault (caught by LVS).

In the channel's own benches, with the comparator extracted and every other block from its
schematic (`signoff sim signoff/bioslope.toml BENCH --corner CORNER -j 2`, commit cf0c83c):

| bench | ss_cold | tt | ff_hot | single-row layout |
|---|---|---|---|---|
| comp_delay, worse of 0 and 85 C | 16.34 ns | 15.31 ns | 14.45 ns | 18.22 ns at ss_cold |
| comp_drift, 0 to 85 C | 1.13 ns | 1.00 ns | 0.84 ns | 1.29 ns at ss_cold |
| kick onto the INN store | 0.0057 fC | | 0.0087 fC | 0.008 fC at ff_hot |

The zero and channel benches at ff_hot (`signoff sim signoff/bioslope.toml zero channel
--corner ff_hot -j 2`, same commit, 12 min wall and 26 min CPU for both) kept their locked
rows. The zero code through VTINJ read 31 to 33 over the
eight dies, the dark-pixel conversion 34 to 36, and the channel bench's code errors were
+0.11 LSB near zero and -2.76 LSB at full scale.
