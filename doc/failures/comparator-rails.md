# Comparator nodes beyond their rails

**Seen in:** the comparator's own bench, `signoff sim signoff/comparator.toml comp_delay
--corner ss_cold --schematic -j 2`, which prints the largest excursion of any comparator
node beyond its rails (rail_excess_v) from EQ falling to after the next latch reset. With
the larger preamp it read 0.15 V at ss_cold and 0 C. Q went to -0.15 V when the latch was set,
QL to -0.13 V when it was reset, and QL to 1.32 V on VDDL = 1.08 V (0.24 V over) when it
was set. The channel's active bench had shown QL at 1.465 V at tt.

**Cause:** Q, QB and QL are small nodes. When the latch flips, the node on the other side
swings 3.3 V in under a nanosecond, and the C_gd of the cross-coupled devices (M25, M27 onto
Q, M21, M23 onto QB, M28 and M29 onto QL) couples that edge across before the driving
device has taken over.

**Fix:** gate capacitance on the three nodes: a 2 x 4 um hv NMOS on each of Q and QB, and a
6 x 2 um lv NMOS on QL. On the schematic rail_excess_v read 0.052 to 0.065 V at every
corner at 0 and 85 C. On the extracted layout (`signoff run signoff/comparator.toml -j 2`)
it reads 0.086 to 0.098 V. The worst is Q going below VSS when the latch is set, at ss_cold
and 0 C, so the margin is small. The figure is printed by the bench but no row judges it.
