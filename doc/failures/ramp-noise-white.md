# Ramp noise term above its 60 uV budget

**Seen in:** `signoff sim signoff/bioslope.toml noise --corner X -j 1` at tt, ss_cold and ff_hot,
schematic, after the ramp chain went to strong inversion: `vn_ramp_uv` 110, 98 and 126 uV
(215 to 251 uV before), `vn_uv` 215, 194 and 255 uV. The stretch row (250 uV) misses at ff_hot
by 5 uV.

**Cause:** what is left is mostly white noise of the mirror chain, not 1/f. In a copy of the
ff_hot deck, W and L of one group at a time were doubled (four times the area, same W/L): the
output pair MNS and MSK, the trimmed bank with MNB, the bias cell's NMOS mirror and the PMOS
pair MPT and MPS each took the ramp term only from 123 to about 120 uV, and all of them together
(with the bias cell's PMOS mirror too) to 109 uV. A chain at gm/I near 7 /V still sinks 0.78 uA
through four ratios, and the current's thermal noise integrated on C_RAMP over a 1056 T run is
about 100 uV.

**Fix:** not made yet. The bias cell's PMOS units at 4 um by 8 um instead of 3 um by 6 um gave
252.8 uV at ff_hot (ramp term 123 uV) but were left out, because the runs recorded here were
already made with the smaller units. Source degeneration of MNS and MSK with rppd (about
0.3 V, 190 and 385 kOhm) would cut their white and 1/f noise by about three, but needs 0.3 V
more below XS, and the ramp at ff_hot ends about 0.26 V above the sink's 0.1 % compliance
(0.46 V on RAMP). A larger C_RAMP with a proportionally larger current lowers the term as the
square root of the current.
