# Full-scale pixel conversion reads 6 LSB low

**Seen in:** the channel bench's full-scale conversion (6.2 nA of photo current, RUN 1088),
`signoff sim signoff/bioslope.toml channel --corner ss_cold --samples 0`, schematic channel with
the extracted comparator: code 777 against an ideal 783.3 (-6.3 LSB), -2.1 LSB at tt and -5.8 LSB
at ff_hot. The error grew with the store switches' width (-11.3, -9.2 and -6.3 LSB at 1, 0.75 and
0.5 um) while the conversion near zero stayed within 0.7 LSB, and the gain bench through VTINJ
read 0 % at the same column levels.

**Cause:** SHS opens on the same clock edge on which RST rises. The level shifters do not
switch their two edges equally fast: RST_H passes 1.5 V about 1.1 ns after the logic edge and
SHS_H about 2.9 ns after it. By the time the signal switch turns off, the reset device has
already lifted PD by 140 mV and the column is rising behind it, so INP follows the column for
about 1.5 ns and keeps part of the reset transient (2 mV at the switch's turn-off, more through
its subthreshold tail). The lift is proportional to the pixel's swing, which is why only the
full-scale pixel shows it. VTINJ moves to the reset level in the middle of RST, so the trim and
the gain bench never see it. A wider switch loads SHS_H more and conducts longer, which explains
the width trend. SEL falls on the edge on which SHR opens, and the column, no longer held by the
follower, falls by 3 mV a nanosecond while the reset switch turns off. That costs less
than the SHS race because SHR_H and SEL_H fall together.

We split the error with decks that read COL, INP, INN and RAMP around each edge (scratch decks
of the channel bench at ss_cold, schematic). INP ended 6.6 mV above the column level at the SHS
edge in the pixel deck, and 2.9 mV above it in a VTINJ deck at the same two levels. The rest of
the lift (4 mV in both) comes through the comparator's input pair when INN follows the column
up during RST, and the trim covers it.

**Bench:** the ideal code used to take the column at SHS's and SHR's logic edges. Under light the
column keeps falling (0.11 mV/ns at ss_cold) and each store lags it by its switch's time
constant, 0.67 mV on INP and 1.0 mV on INN. That lag only moves the instant at which the light
is counted, so the ideal code now takes the levels from the stores while their switches are
still closed. RRST also opens one period before SHR, and its step kicks INN and the column
through C_R by up to 0.5 mV, so the reset level is read as RRST opens and carried on to SHR's
edge along its own slope. The near-zero conversion reads -0.77, +0.09 and -1.24 LSB at tt,
ss_cold and ff_hot with this reference.

**Fix, outside the blocks of this part:** the sequencer should open SHS one period before RST
rises and keep SEL (and TINJ) one period after SHR opens. Scratch runs with that sequencer
(SHS low in the last cycle of its phase, SEL and TINJ high in the first cycle of the pedestal;
trim words unchanged) read as below. The first column is `signoff sim signoff/bioslope.toml
channel --corner CORNER --samples 0` on commit 339b997 (schematic, comparator extracted).

| Corner | Present sequencer | SHS and SEL one period apart from RST and SHR |
|---|---|---|
| tt | -2.6 LSB | +2.8 LSB |
| ss_cold | -6.4 LSB | +3.0 LSB |
| ff_hot | -7.0 LSB | -2.6 LSB |

What stays is the channel's dependence on the column level. Through VTINJ at the full-scale
pixel's own levels (1.06 and 0.77 V at ss_cold) the channel reads +1.9 LSB, against 0 at the
trim's 1.4 V. The row `channel_full_scale` stays pending until the sequencer is changed. The
zero bench's dark-line deck copies the sequencer's phase lengths and must follow the change.
