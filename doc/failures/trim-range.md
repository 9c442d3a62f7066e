# Slope trim out of range at ff_hot

**Seen in:** `signoff sim signoff/bioslope.toml zero --corner ff_hot` with eight mismatch
samples, schematic: sample 6 needed slope word -2, and the trim procedure refused it.

**Cause:** the whole channel trimmed to TS = 23 at tt, 9 at ff and 37 at ss, so tt sat nine
words below mid-code and the fast corner had no room left for mismatch. The slope's spread
over mismatch in the whole channel is about 4.5 % (sigma of TS about 7 words in the eight
samples of the same run). The review of the first channel traced it to the ramp chain's
weak-inversion mirrors (design review row L1).

**Fix:** the ramp generator's input diode MNB went from 88 to 93 units, which lowers the
reference by 5 % at every word. The same benches then trimmed to 32 at tt, 17 at ff_hot and
47 at ss_cold, and the CI run's eight samples a corner all trimmed, with TS from 36 to 61 at
ss_cold. That leaves two words at the top, so the slope spread is still a risk.
