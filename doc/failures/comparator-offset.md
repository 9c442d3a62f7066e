# Comparator offset above its budget

**Seen in:** a mismatch run of the comparator's delay bench in an earlier session, on the
schematic: sigma of about 3.9 mV at the input, where the offset budget allows 5 mV for three
sigma (about 1.7 mV for one). That run's record was not kept and it has not been repeated.

**Cause:** the first stage's pair and its rppd loads are sized for speed and input range
(7 um by 0.4 um a device, two devices a side), and the second stage's offset divided by the
first stage's gain of about 4.5 adds to it.

**Status:** open risk, no row fails on it yet. The start trim covers +-12 mV and is computed
for each die, so offset is trimmed away, but three sigma of 11.7 mV leaves almost no room for
switch injection and kick within that range. The zero-code row runs with eight mismatch
samples at every corner. A larger pair, or a larger first-stage gain, is the fix to try with
the comparator's layout.
