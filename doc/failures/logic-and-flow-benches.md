# Logic bench and flow: tool traps

Each of these stopped a bench or gave a wrong result while the logic bench, the reset test or
the flow were built. All are fixed in the bench or the flow settings.

| Seen | Cause | Fix |
|---|---|---|
| reset and logic testbenches: outputs that all read 0 were counted as unknown | Icarus 13 returns 1 from `$isunknown` on a 36-bit concatenation of wires whose parts all read 0 | both testbenches test for unknowns with an XOR reduction |
| flow: the clock tree's root buffer drove 16 loads | Liberty's fanout limit of 8 binds the clock tree too, and at `CTS_BUF_DISTANCE` 100 um the root was not split | `CTS_CLUSTER_SIZE` 8 and `CTS_BUF_DISTANCE` 50 um |
| flow: 15 DRC markers on a block with a clean route | the flow's KLayout deck runs chip-level density and coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), which hold over a filled chip; the flow's metal fill left 11 | the flow bench prints them as `density_markers` and does not count them as violations (`doc/flow.md`) |
