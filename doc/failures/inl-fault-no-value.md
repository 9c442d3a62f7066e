# Planted ramp fault not caught at ff_hot

**Seen in:** `signoff run signoff/bioslope.toml` on the merge of the zero, comparator and model
work (2026-12-23). The fault `rampgen_cascode_diode` read an INL of 4.88 LSB at tt, but at
ff_hot the inl bench stopped with "no comparator rise at dV = 0.383594 V within the run". A
row with a run that gives no value is an error, not a failing figure, so the fault check
counted the fault as not caught.

**Cause:** with the cascode's gate on its drain the ramp is too slow at ff_hot for the trim to
reach full scale, and the bench treated the model's missing crossings as a broken simulation
rather than as a converter that overflows.

**Fix:** when a conversion within the input range does not cross, the bench says so and takes
the INL against the ideal line from the zero-input code, with those conversions at the
logic's overflow code (`benches/model/inl.py`, with known-answer tests). The fault then reads
74 LSB at ff_hot. A model that converts the whole range is judged as before.
