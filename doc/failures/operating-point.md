# No operating point for the channel with its logic

**Seen in:** the first trim decks: gmin and source stepping failed, or the transient's
initial point failed on the photodiode junction.

**Cause:** d_cosim's outputs all read 0 at the operating point, before Icarus runs. With RRST
and RUN both low the ramp node floats, and with SHS and SHR low so do both stores.

**Fix:** the conversion decks start the transient from rest (`uic`) and ramp both supplies up
over 100 ns. The logic leaves reset at 200 ns and the first conversion starts at 2 us, so
every floating node is set by a switch before it is used.
