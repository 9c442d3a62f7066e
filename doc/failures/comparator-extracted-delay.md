# Comparator delay on the first extracted layout

**Seen in:** `signoff sim signoff/comparator.toml comp_delay --corner ss_cold -j 2` on the
extracted netlist of the first layout that passed DRC and LVS: 65 to 72 ns at ss_cold,
against 17 ns on the schematic. At ff_hot and 85 C some delays came out negative, because
OUT had already risen before the ramp crossed.

**Cause:** wiring capacitance. Every net had one Metal4 track above the device row and, if
it also left downwards, one below, joined by a Metal3 riser at the far end of the row, so
most signal nets ran the whole 220 um twice. TAIL1 carried 211 fF, SETB 136 fF, OUT1P 135 fF
(the schematic's wire-load estimates were 2 to 5 fF). Removing the wiring capacitance of
one group of nets at a time from the extracted netlist showed where the delay went: the
first and second stage outputs cost about 7 ns, DA, DB and SETB another 7 ns.

**Fix:**
- Gates leave upwards from their top contact, so only the guard rings and the resistors'
  lower ends go down, and the nets that leave both ways rise in the gap beside their own
  last guard ring.
- Resistor segments of 24 um or less, so the track band above the analog devices is lower,
  and a second, lower band for the nets that stay among the short devices of the decision
  stage and the latch.
- Bias devices next to the stage they feed.
- More current, with the loads shortened to keep each stage's I R: 40 uA in the first
  stage (two 16 um tail devices), 30 uA in the second, 30 uA in the decision stage and
  15 uA of SETB pull-up (two 6 um devices). The comparator draws about 110 uA from VDDA,
  including the 5 uA reference. With 20 uA in the decision stage the extracted delay was
  19.5 ns at ss_cold and 85 C, only 0.5 ns inside the limit.

The extracted delay from `signoff run signoff/comparator.toml -j 2` is now 15.3 to 16.5 ns
at ss_cold, 14.1 to 15.0 ns at tt and 13.0 to 13.5 ns at ff_hot (0 and 85 C, the worse end
of the column range).
