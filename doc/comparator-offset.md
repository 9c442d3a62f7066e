# Comparator input offset

The comparator's offset is trimmed away on every die by the start trim, which covers
-12.3 to +13.1 mV. What the trim can't absorb has to stay inside that range together with
switch injection, kick and delay, so the budget gives the comparator 5 mV at three sigma,
about 1.7 mV for one sigma.

## Where it comes from

Almost all of it is the first stage's input pair. The kit's hv PMOS mismatch is 4.5 mV um
in threshold, plus a 3 nm width and length draw for each instance that is not divided by m.
The first cut had two 7 x 0.4 um devices a side (5.6 um2) and measured 3.1 mV sigma over
30 dies. Everything after the first stage is divided by its gain, so once the pair is large
the second stage, the decision pair and its small NMOS mirror make up the rest.

The pair is now two 24 x 0.6 um devices a side, drawn ABBA between two dummies (28.8 um2 a
side, 1.2 mV from the threshold term alone). The first stage runs at 40 uA with 95 um of
1 um rppd a side (I R near 0.5 V). The second-stage pair is 16 x 0.5 um and the decision
pair 8 x 0.5 um. The decision stage's mirror stays at 1 x 0.45 um, because a larger mirror
slows DB enough to push the delay past 20 ns at ss_cold (24 ns with 1 x 1 um).

## Result

The offset is the differential input (INN - INP) at which SETB crosses VDDA/2 in a DC
sweep, with INP at 1.4 V, EQ and LRST low and IBC sunk by a kit NMOS mirror from the bench
reference (`benches/comparator/offset.sp`). It is taken on the schematic at tt, 27 C.

```
make offset
```

runs `signoff sim signoff/comparator.toml offset --corner tt --schematic --samples 100
--seed 1 -j 2` (dies with seeds 10001 to 10100) and summarises the logs with
`python3 -m benches.comparator.offset build/offset/spec/offset`.

| schematic | dies | mean | sigma | worst |
|---|---|---|---|---|
| pair 7 x 0.4 um, two a side (first cut) | 30 | -0.15 mV | 3.07 mV | 7.4 mV |
| pair 18 x 0.5 um, two a side, 20 uA first stage | 100 | -0.05 mV | 1.89 mV | 4.9 mV |
| pair 24 x 0.6 um, two a side, 20 uA first stage | 100 | -0.03 mV | 1.50 mV | 3.9 mV |
| pair 24 x 0.6 um, two a side, 40 uA first stage | 100 | 0.15 mV | 1.42 mV | 3.9 mV |
| as above, with the IBL mirror and cascoded drains (commit 1abd5ec) | 100 | 0.09 mV | 1.42 mV | 3.8 mV |
| as above, with the IBL mirror alone (commit c035de9) | 100 | 0.09 mV | 1.42 mV | 3.8 mV |
| as above, with the first-stage tail split while EQ is high and M19 at 2 um (now, commit ca57637) | 100 | 0.09 mV | 1.43 mV | 3.9 mV |

The separate IBL line for the later stages and the cascodes that were tried on the pair's
drains (`doc/failures/comparator-kick.md`) left the spread where it was, because neither
adds a device whose mismatch reaches the input ahead of the first stage's gain.

The mean of about 0.1 mV is the decision stage tripping a little before DB reaches
balance. The second row is why the pair grew past 18 um: its first 30 dies read 1.62 mV, and the
sigma of 30 samples is uncertain by about 13 %, so 30 dies alone would have passed a pair
that misses the budget.

## The cost: input capacitance

The larger pair loads each store with more gate capacitance. From the operating point at
10 uA a device (tt, 27 C), one 24 x 0.6 um device has C_gs of about 26 fF (overlap
included) and C_gd of about 4 fF of overlap, so a side carries about 60 fF against the
plan's budget of about 20 fF. The bulk is tied to the tail, so C_gb (about 11 fF a device)
moves with the tail as well. The kick bench (`benches/comparator/kick.py`) judges the charge that reaches INN when the
comparator decides. It comes mostly through the bias line and the tail, not through this
capacitance alone, and is 0.003 to 0.005 fC on the extracted layout. The
linearity run near zero (`make linearity`, `doc/linearity.md`) shows a smooth bow of about
-1 LSB at 75 mV with no near-zero step, on the schematic with the extracted comparator.

Within the kit's mismatch, no pair meets both numbers: 1.7 mV for the whole comparator
needs at least about 15 um2 a side, which is already about 25 fF of C_gs in weak inversion.
Offset storage on the first stage would meet both, but EQ is held high until RUN starts,
after SHS has opened, so the comparator has no edge at which its inputs are equal and
its offset could be stored.
