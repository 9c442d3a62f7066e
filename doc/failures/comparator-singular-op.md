# Singular matrix in the operating point with the extracted comparator

**Seen in:** `signoff sim signoff/comparator.toml comp_delay --corner ss_cold -j 2` (0 C)
and `signoff sim signoff/bioslope.toml comp_delay --corner tt -j 2` and `--corner ff_hot`
(0 C), on the extracted comparator: ngspice prints "Warning: singular matrix: check node
xdut_hi.r3m1" (or another node between two rppd segments of a load), then finishes the
operating point by dynamic gmin stepping. The benches' log check treats the warning as a
failed run. Which corner and which node it hits changed from one layout to the next.

**Cause:** not found. The named node is always one where two series rppd segments of a
first- or second-stage load meet, and nothing else connects there. The schematic has one
rppd per load and no such node. Three rppd segments in series on their own, at the same
corner and temperature, solve without the warning.

**Fix:** `noopiter`, so the operating point starts from gmin stepping. It is in the
`[spice]` options of `signoff/comparator.toml` and in `benches/comp_delay.sp`. With it,
every run of the comparator's own bench at the three corners and at 0 and 85 C passed.
Every other bench that simulates the extracted comparator can meet the same warning,
so `signoff/bioslope.toml` needs the option as well.
