# Metal4 notches between vias on the folded comparator's tracks

**Seen in:** `signoff run signoff/comparator.toml --only drc,lvs -j 2` on the first folded
layout, before commit 6c540eb: four M4.b hits (Metal4 space or notch
0.21 um), all on tracks near the centre line.

**Cause:** a track was a 0.24 um Metal4 line and each via3 and via4 on it had its own
0.32 um pad. Where a terminal's via3 and the net's riser via4 landed less than 0.21 um apart
along the same track, the two pads left a 0.04 um deep notch between them.

**Fix:** the tracks are drawn as wide as a via pad (0.32 um). The track pitch stays 0.8 um.
