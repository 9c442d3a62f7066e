# No operating point for a block deck with the tail switch on TAIL1

**Seen in:** `signoff sim signoff/bioslope.toml inl --corner tt --schematic -j 2` with the
first cut of the split first-stage tail, M47's body on TAIL1 as the pair's own well. The
deck `model_mid` (fronts at 110 and 150 mV) stopped with "Transient op failed, timestep too
small" after gmin and source stepping failed, and ngspice named the photodiode junction of
the 110 mV front. The same deck with the comparator before the change solved, and so did
the other seven decks of the run and every deck of the ff_hot run.

**Cause:** not found. With EQ high at the operating point M47 is off, and its body on TAIL1
leaves both tail nodes set only by current sources and the pair. Larger `gminsteps`,
`srcsteps` and `itl1` did not help.

**Fix:** M47's body is on VDDA, so it can sit in the well of the tail sources M2 and M37.
The deck solved with that, and also with the A half's bodies on their own tail. The first
keeps one well for the whole pair, so it was kept. Its resistance when on is a little
higher, which barely moved the comparator's delay: 12.28 ns at ss_cold and 85 C before and
12.31 ns after (`signoff sim signoff/bioslope.toml comp_delay --corner ss_cold --schematic`
on 59f0ce0 and 01a9508, schematic comparator).
