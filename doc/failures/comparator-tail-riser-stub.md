# A Metal5 stub on the A half's tail

**Seen in:** `signoff run signoff/comparator.toml -j 2` on the first drawing of the split
first-stage tail (M47 and the TAIL1P and TAIL1 tracks). DRC failed once on M5.d (Metal5 area
under 0.144 um2) on the centre line of the pair's row.

**Cause:** TAIL1P and TAIL1 are drawn as a mirrored pair, and the script places a pair's two
risers together. TAIL1 has tracks on both sides of the pair's row and needs its riser, but
TAIL1P has one track only. Its mirrored riser came out as a via4 with a bare Metal5 pad.

**Fix:** a net with a single track gets no riser. Its track still runs out to the mirrored
place of its partner's riser, so both tail tracks keep the same length. DRC is clean on the
next run.
