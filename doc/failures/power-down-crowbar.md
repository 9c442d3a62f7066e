# Power-down current of 18.7 uA

**Seen in:** `signoff sim signoff/bioslope.toml powerdown --corner tt`, schematic: 18,670 nA
against the specification's 100 nA.

**Cause:** with IBC pulled to VDDA in power-down, nothing drove the comparator's SETB node.
It settled near 1.2 V, where the inverter M18/M19 conducts, and drew about 23 uA from VDDA.
In the ramp generator the follower MF kept a gate voltage from leakage and fed about 0.4 uA
through the dump path (MDUMP, MSC, MSK), because VGA and NS floated with IBR off. A hand
transient with a 0 V ammeter in each block's VDDA lead found both.

**Fix:** the comparator and the ramp generator each got a PD port, driven by the level-shifted
power-down. In the comparator M33 holds SETB low, so the latch sets and every node sits at a
rail. In the ramp generator MPDF and MPDS hold VGA and NS low. The same run then gave 0.78 nA.
