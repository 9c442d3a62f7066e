# Readout noise of 435 uV at ff_hot

**Seen in:** `signoff sim signoff/bioslope.toml noise --corner ff_hot`, schematic: 435 uV
against 400 uV (tt 396 uV, ss_cold 367 uV).

**Cause:** the ramp term was 363 uV, where the plan budgets 60 uV. The ramp's sink current is
copied through the bias cell's mirrors and then three mirrors in the ramp generator (the
trimmed NMOS bank, a PMOS mirror and the NMOS output mirror). Their small gate areas (1 to
4 um2 a unit) give 1/f noise, and the integration over a full-scale run of 1056 T keeps it
from 1 Hz up. Scaling one group's W and L by 4 at a time in a copy of the ff_hot deck pointed at the bias
mirrors and the output mirror (MNS, MSK) first, then the trimmed bank and the PMOS mirror, and
not at the cascodes. Those separate runs were not recorded, so their figures are not given here.

**Fix:** W and L doubled in the bias cell's mirrors and in MNS and MSK (same W/L, four times
the area). The same bench then gave 366 uV at ff_hot, with the ramp term at 284 uV, and the
ramp bench's four trim rows and the headroom row still held at ff_hot. The PMOS units on PG
(the reference, the sink's PMOS mirror and the pedestal sources) were then doubled the same
way for the ramp current's matching, which brought the bench to 341 uV at ff_hot (ramp term
251 uV). The stretch row (250 uV) would need the trimmed NMOS bank enlarged too.
