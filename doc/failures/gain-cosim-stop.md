# Gain bench stopped by the logic's shim at ff_hot and 0 C

**Seen in:** `signoff sim signoff/bioslope.toml gain --corner ff_hot --samples 0` on commit
c035de9 (extracted comparator with the IBL mirror). Both runs at 0 C (3.15 and 3.45 V) ended
with ngspice's exit code 1 after about 10.4 us of the conversion deck, following many
"time reversal" and "XSPICE time is behind vtime" messages from the Icarus shim. The other
ten runs of the row met it (worst -0.88 % at ff_hot, 85 C, 3.15 V).

**Cause:** not found. The comparator changed the analog solver's steps around the decision,
and the shim can't roll the logic back past a rejected step (the trap described for the
Icarus shim in the tool notes).

**Left open:** the gain row reads no value at ff_hot and 0 C on this commit.
