# Model INL of 5 LSB from the fronts' own slopes

**Seen in:** the first `signoff sim signoff/bioslope.toml inl --corner tt`, with each level
term taken against the INN slope that its own front showed early in RUN. The model read
4.98 LSB at code 413 (150 mV), where the block simulations' own crossings bow by 0.9 LSB at
most.

**Cause:** INN's slope moves with the level. At 400 mV the INN side of the input pair is off
through the early window, its gate capacitance is smaller, and INN falls 1 % faster than at
75 mV. The bow at 400 mV came out +2.4 mV against that steeper line, while the model runs
every level on one slope, so the segment from 150 to 400 mV took a 2 % steeper gain.

**Fix:** every level term is taken against the model's own line, S_u (124 + TS), so the
model meets the measured comparator rise at each level. INL at tt is now 0.87 LSB.
