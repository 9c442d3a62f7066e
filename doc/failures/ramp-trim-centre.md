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
