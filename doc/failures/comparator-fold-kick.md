# Kick and a failed operating point from the order of two tracks

**Seen in:** `signoff sim signoff/bioslope.toml kick --corner ss_cold,ff_hot -j 2` on commit
2a9ec86, which only swapped the order of the tracks within the input and first-stage pairs
(INN and OUT1P nearer the row) to even their coupling. The kick at ff_hot went from 0.0087 to
0.0184 fC, near the 0.02 fC limit, and the ss_cold deck stopped with "Transient op failed,
timestep too small". Both results repeat exactly on a second run.

**Cause:** not found. The swap moved INN's capacitance to each net by less than 0.06 fF and
the delay by 0.02 ns. The kick is a charge of tens of aF on a 1 pF store, so it is read from
a step of a few tens of uV, and the bench's operating point at ss_cold was already close to
failing.

**Fix:** the swap was reverted (commit a604cf4), which gives back 0.0057 fC at ss_cold and
0.0087 fC at ff_hot. The pair's coupling stays 2.63 fF (INP to OUT1N) against 2.77 fF (INN to
OUT1P).
