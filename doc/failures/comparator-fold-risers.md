# Riser coupling on the first-stage outputs of the folded comparator

**Seen in:** the extraction of the first folded layout (commit 6c540eb, `signoff run
signoff/comparator.toml -j 2`, printed with `make parasitics`): OUT1P had 12.7 fF to VDDA and
4.6 fF to VSS, OUT1N 4.0 fF to VDDA and 13.8 fF to VSS.

**Cause:** each net with tracks in more than one band gets a vertical Metal5 riser, and the
risers were placed one after the other on the 0.8 um grid, each as near as possible to its
own terminals. OUT1P's riser landed beside VDDA's and OUT1N's beside VSS's, and two risers
0.56 um apart for 150 um couple by several fF.

**Fix:** the risers of a pair are placed first, at mirrored positions, with two free grid
places on each side. A grid place is shared by two nets only where their risers do not
overlap in height. OUT1N and OUT1P then carried 5.8 and 5.1 fF to VSS and 4.2 and 5.3 fF
to VDDA, and later rows put the risers over a shorter height.
