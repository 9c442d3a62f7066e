# Generator devices that failed DRC in the comparator layout

**Seen in:** `signoff run signoff/comparator.toml --only drc,lvs -j 2` on the first
layout from `make layout`.

**Cause and fix:**
- With the gate contact on one end only (`topc 0`), the kit's MOS generator leaves too
  little pSD around the PMOS gate at the other end (pSD.i, pSD.i1) and puts the NMOS guard
  ring's pSD too close to the gate (pSD.j). Every device now has gate contacts at both ends.
- The generator's Metal2 on a gate contact, and on the diffusion contacts of a 0.3 or
  0.5 um wide device, is under the 0.144 um2 minimum area (M2.d). The script lengthens them.
- At L = 0.13 um the generator's diffusion strips come within 0.11 um of its own gate
  contact's Metal2 (M2.b). The output inverter (M30, M31) now has L = 0.45 um and twice the
  width, and the keeper M32 went from 0.3 x 10 um to 0.5 x 16 um (the same W/L), whose
  contacts were under the Metal1 minimum area (M1.d).
- Magic leaves EXTBlock out of the GDS over rppd bodies, so LVS saw no resistors.
  `layout/extblock.py` adds it over every PolyRes shape.
