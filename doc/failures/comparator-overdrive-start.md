# Overdrive curve from a saturated preamp

**Seen in:** `make curves` on commit 5e105df: each step of the overdrive curve started with INN
13.3 mV above INP (the pedestal), where the preamp's output sits clipped, and the delay at
a 0.5 mV step came out lower than at 1 mV.

**Cause:** with a clipped start, most of the delay is the preamp's recovery from the clipped
state and not its response to the overdrive, so the curve did not show the comparator's
small-signal behaviour. We did not find which part of that recovery made the 0.5 mV step
the faster one, and we did not look further once the start was changed.

**Fix:** INN now waits 2 mV above INP, which the preamp carries at about 80 mV out of its
0.6 V range, and each step starts from there. The bench fails when the preamp's output
exceeds 0.3 V before the step, or OUT has already risen. On the extracted layout at tt
(`make curves` on commit c035de9) the delay falls steadily from 19.0 ns at 0.5 mV and
18.1 ns at 1 mV to 8.6 ns at 100 mV, alike at both ends of the column range.
