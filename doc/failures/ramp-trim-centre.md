# Slope trim off centre at tt in the first cut

**Seen in:** `signoff sim signoff/bioslope.toml ramp --corner tt -j 2 --out build/sim-r2`,
schematic: `ts_word = 38`, with the slope at TS = 32 of 75.2 uV/ns against the 78.1 uV/ns target.

**Cause:** the new chain's nominal ratio, IBR x (124 + TS) / 400 with IBR = 2 uA, gives 0.775 uA
at mid-code, 3.8 % under what C_RAMP of 10 pF and the stores' attenuation need at tt. Six words
off centre leave too little room at ss_cold (47 words at tt's 32) for the slope spread over
mismatch.

**Fix:** C_RAMP's ten MIM units went from 25.8 um to 25.3 um square (9.6 pF), because the
current ratios are whole unit counts and a 3.8 % step is not available there. The same bench
then trimmed to 32 at tt, 47 at ss_cold and 16 at ff_hot.

## Again with the split first-stage tail

**Seen in:** `signoff sim signoff/bioslope.toml channel --corner tt,ss_cold,ff_hot -j 3` on the
split tail with C_RAMP at 9.2 pF (schematic, old comparator layout): the nominal die trimmed to
TS = 25 at tt, 40 at ss_cold and 10 at ff_hot, seven words below the 32, 46 and 17 of the
joined tail.

**Cause:** the INN half's gate charge at SHR's opening used to take about 5 % of the ramp's
swing off INN, a gain that the slope trim made up. The split tail removed it together with
its bend, so every die needs a ramp about 4.5 % slower.

**Fix:** C_RAMP's units went from 24.8 um to 25.35 um square (9.6 pF). The ramp bench, whose
own target slope did not move, now trims to 40, 55 and 24, and its trim-range rows read as
before (slope at TS = 0 and 63 within 0.03 %, start trim 12.04 mV at worst), because the
pedestal packet comes from the trimmed current. Over 30 dies at tt the channel trims to
29 to 35 (`make mismatch`, see the mismatch record).
