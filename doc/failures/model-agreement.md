# Model against transistors: 4 LSB at full scale

**Seen in:** `signoff sim signoff/bioslope.toml agree --corner tt`. The transistors read
31 and 1053 at 0 and 400 mV (TS = 38, TO = 14). The model read 32 and 1057 after its own
trim (TS = 37, TO = 14), and 32 and 1050 with the transistors' words. The largest
difference is 4 LSB, where the specification allows 2.

**Cause:** not found yet. The model meets its own block simulations exactly at the four
levels (TS = 32, TO = 16), so the gap lies between the front-end decks and the channel.
The trim readings already differ: 53 and 846 on the model against 52 and 848 on the
transistors at TS = 32 and TO = 24, a span 0.4 % short. Candidates not yet checked are
the longer hold in the channel (1.35 us from SHS opening to RUN, against 0.35 us in the
fronts), the column driven through the inject switch and column load instead of 20 kOhm,
and level terms that are taken at TS = 32 and used at TS = 37 and 38.

**Fix:** none yet. The row stays pending.
