# Comparator offset above its budget

**Seen in:** `signoff sim signoff/comparator.toml offset --corner tt --schematic --samples 30
--seed 1 -j 2` on the first-cut schematic: 3.07 mV sigma over 30 dies (worst 7.4 mV), where
the offset budget allows 5 mV for three sigma, about 1.7 mV for one.

**Cause:** the first stage's pair was sized for speed and input load (7 um by 0.4 um a device,
two devices a side, 5.6 um2). With the kit's 4.5 mV um threshold mismatch that alone is
2.7 mV. The second stage's offset over the first-stage gain of about 4.5 and the decision
stage's small NMOS mirror added the rest.

**Fix:** the pair is two 24 x 0.6 um devices a side, the first-stage loads are longer (I R
near 0.5 V), and the second-stage and decision pairs are larger. `make offset` (100 dies,
schematic, tt) reads 1.50 mV sigma, worst 3.9 mV. A pair of 18 x 0.5 um devices was tried
first. It read 1.62 mV on 30 dies but 1.89 mV on 100, so the record uses 100 dies. Larger
decision-stage mirrors cut the offset further, but they slowed DB so much that the delay
reached 24 to 27 ns at ss_cold, so they were put back.

**Left open:** the pair's input capacitance is now about 50 fF a side (C_gs + C_gd), against
the plan's budget of about 20 fF. See `doc/comparator-offset.md`.
