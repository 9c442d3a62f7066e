# Model trimmed at the corner's temperature

**Seen in:** `signoff sim signoff/bioslope.toml agree --corner ff_hot` on commit 5e105df. The
model read 3 LSB away from the transistors at 0 or 400 mV, where tt read 0 and ss_cold 1.
The row is judged at tt only, so no run had failed.

**Cause:** the transistor channel is trimmed as the tester trims it, at 27 C and nominal
supplies, and then converts at 85 C and 3.45 V. The model took one parameter set from block
simulations at the corner and ran its trim on that, so at ff_hot it trimmed an 85 C ramp and
comparator that the tester never sees. The inl bench had the same fault, so its INL at
ff_hot and ss_cold came from words that no die would get.

**Fix:** both benches fit a second set at the corner's process at 27 C and nominal supplies,
with VTINJ's 1.4 V reset level (`blocks.characterise(trim=True)`), trim the model on it, and
convert on the corner's own set. After the fix on commit 67c0e87 the model found the
transistors' words at every corner (TS/TO 38/14, 53/14 and 22/14), and `agree` read 0, 1 and
1 LSB at tt, ss_cold and ff_hot.
