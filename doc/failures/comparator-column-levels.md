# Comparator benches on typed-in column levels

**Seen in:** the comparator's delay benches read their column levels from a table in
`benches/comparator/levels.py`, copied by hand from a headroom run at each corner's own
temperature. The delay row runs at 0 and 85 C, so at ss_cold the 85 C run used the 0 C
levels (1.158 V reset), and at ff_hot the 0 C run used the 85 C levels. A change to the
pixel or the column load would have left every bench that reads the table on stale levels
without any run failing.

**Cause:** the table was the only source of the levels, and nothing compared it with the
blocks that make them.

**Fix:** the comparator's benches (comp_delay, comp_drift, kick and the overdrive curve) run
the headroom deck itself at their own corner and temperature and use its reset and
full-scale levels. Blocks that a configuration doesn't list (the comparator's own
configuration holds only the comparator) come from their schematic netlists in
`build/cells`. At a corner's own temperature the simulated levels must agree with the table
within 5 mV, or the bench fails, so the benches that still read the table (gain, the model's
blocks and linearity) can't drift from the blocks unnoticed. At ss_cold the 85 C reset level
is 1.237 V, and at ff_hot the 0 C level is 1.591 V.
