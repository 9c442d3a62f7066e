# Comparator kick through the bias line

**Seen in:** the first run of the kick bench (`signoff sim signoff/bioslope.toml kick --corner
tt`, extracted layout of commit 5e105df): 0.38 fC onto the INN store, 0.46 fC on the
schematic, against 0.02 fC. The store jumped by about 1.2 mV at the decision and took some
40 ns to come back to its slope.

**Cause:** the decision itself, not the input pair's drains. When SETB falls by 3.3 V, the
SETB pull-up devices M5 and M38 go from triode to saturation, and their gate charge and C_gd
dump some tens of fC into IBC, which all the mirror gates share. IBC dipped by about 50 mV,
every tail current rose for a few ns, and TAIL1 moved with it by about 10 mV. INN sees
TAIL1 through the pair's C_gs (about 40 fF a side). A cascode on the first stage's drains
alone brought the kick only from 0.46 to 0.35 fC on the schematic. An RC filter (a long
PMOS and a 0.5 pF gate capacitor) on the first tail's gate brought it to 0.058 fC, still
too much, because the charge that lands on IBC has to leave through the M1 diode whatever
the filter does.

**Fix:** the later stages' tails and the SETB pull-up hang on their own line, IBL, made from a
copy of the 5 uA (M43 into the NMOS mirror M44 and M45, then the diode M46). A swing on IBL
reaches IBC only through the small C_gd of M45 and M43 at nodes that barely move. The kick
is now 0.003 fC on the schematic at tt. The filter was not kept, and neither were the
cascodes. With PMOS cascodes on the pair's drains (gates at VSS, bodies on their sources)
the schematic read 0.0002 fC and the extracted layout 0.004 fC, but the noise bench's
operating point no longer converged (every gmin and source step failed, and the preamp's
gain read 1e-12), and INL at ff_hot was 0.03 LSB worse on the schematic. The copy costs
10 uA.
