# Extracted delay of the folded comparator

**Seen in:** `signoff run signoff/comparator.toml -j 2` on the first two folded layouts: the
delay at ss_cold and 85 C was 19.91 ns (commit 6c540eb) and then 20.50 ns (commit 0863d2b),
against 18.10 ns for the single-row layout and the 20 ns limit.

**Cause:** wiring on the decision stage and the latch. The devices of a row stood on one
baseline, and every terminal left from the device's top to the band above the tallest device
of the row. A 2.6 um tall NMOS beside a 26 um tall PMOS or a 22 um resistor string reached
its track on a Metal3 wire of about 20 um, and those wires ran side by side 0.5 um apart.
SETB carried 37.9 fF (25.1 fF in the single-row layout), SET 34.7 fF, DA 16.9 fF (10.7 fF)
and DB 15.5 fF (9.7 fF). In the first fold DA and DB also rose over two rows, because the
decision pair and its mirror were in different rows.

**Fix:**
- The devices of a row are aligned at their terminals' side (the top of an upright row, the
  bottom of one drawn upside down), so only the guard rings run the height of a row.
- The second stage is upright and the input pair upside down, so both face one band. OUT1
  joins them across it, and OUT2, DA and DB stay in the second stage's band with the
  decision pair and its mirror.

SETB fell to 18.8 fF, DA and DB to 8.2 and 8.3 fF, and the whole wiring capacitance from
654 fF (single row) to 529 fF. The delay is 16.23 ns at ss_cold and 85 C (commit cf0c83c).
