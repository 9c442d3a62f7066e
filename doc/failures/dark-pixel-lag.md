# Dark pixel reading 30 to 40 LSB above zero

**Seen in:** the first cut of the zero bench's dark conversion, `signoff sim signoff/bioslope.toml
zero --corner ff_hot --samples 0`, schematic: the pixel with no light read code 74 (ss_cold 65,
tt 68), with a signal level 16.6 mV below its reset level at ff_hot. The conversion was right for
what it sampled (ideal code 74.4), so the error was in the pixel's levels.

**Cause:** the pixel resets softly, with the reset device's gate and drain both at VDDA, so the
photodiode charges along a logarithm of the time it has spent in reset and RST's falling edge
takes part of it back. The deck started PD at 2.0 V, and the supplies' rise discharged it
further, so the second reset after power-up still lifted a dark pixel by 12 to 17 mV. On the
tester and in use the pixel has been reset for many lines and sits where each reset puts back
what the falling edge took.

**Fix, in part:** the zero bench first runs the pixel alone through 400 resets at the conversion's own
line period (1.5 ms, 3 s of CPU), and the dark conversion starts PD at that level. A bench switch
holds PD there until the supplies and level shifters have settled (1 us), because a plain `.ic`
did not survive power-up. One dark conversion then reads code 33 at tt, with signal and reset
levels 0.24 mV apart. The settled dark column sits higher than after a single reset (1.48 V at
tt against 1.40 V after one reset from the old start).

At ss_cold and ff_hot the settled deck left 0.26 mV and 0.79 mV between the dark pixel's signal
and reset levels (ideal codes 32.7 and 34.0), so the pixel's equilibrium in the channel, where SEL
and the column load are active around each reset, is not quite that of the pixel alone. With the
channel's offset at a 1.75 V column about 1 LSB above its offset at VTINJ's 1.4 V, the nominal
die read 35 at ff_hot, and `signoff sim benches/sweeps/mismatch.toml zero --corner ff_hot
--samples 8 -j 1` read 35 to 37 on the five dies that finished (VTINJ 32 to 34 on the same dies).
The locked zero row therefore still judges the VTINJ conversion, and the code farther from 32
has the pending row `zero_code_both`.

The lag itself is the pixel's. A sensor that starts reading right after power-up will see it in
its first lines. A hard or flushed reset would remove it and was not tried here.
