# Release check

`signoff run signoff/bioslope.toml --release` and `signoff run signoff/comparator.toml
--release` were run once, outside CI, on commit 4c2f166 (2026-12-23) in a working tree built
with `make all`, with `signoff/pending` empty. The release bars allow nothing open.

| Configuration | Checks | Verdict | Wall time |
|---|---|---|---|
| bioslope (models) | lock 2 of 2, spec 29 of 29, faults 3 of 3; logic, liberty, arcs, reference, rebuilt and goals not applicable | SIGNOFF PASS | 948 s |
| comparator (analog) | lock 2 of 2, pex 1 of 1, LVS 1 of 1, DRC 1 of 1, spec 2 of 2, faults 1 of 1; lef, rebuilt and goals not applicable | SIGNOFF PASS | 27 s |

Every row's worst figure, place, least and greatest value equalled those of the CI run of
96c7ef0 that the README quotes (the two runs' row tables were compared line by line). The
comparator's area is printed as 22,040 um2. No row stands as out of reach, so nothing is
printed as unmet.
