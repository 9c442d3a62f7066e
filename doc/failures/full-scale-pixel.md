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

**Fix:** the sequencer opens SHS one period before RST rises and keeps SEL (and TINJ) on for
the first period of the pedestal, after SHR has opened. Scratch runs with that sequencer on the
joined tail read +2.8, +3.0 and -2.6 LSB at tt, ss_cold and ff_hot. With the split first-stage
tail and C_RAMP at 9.6 pF as well, `signoff sim signoff/bioslope.toml channel --corner
tt,ss_cold,ff_hot -j 2 --schematic` (schematic comparator, commit 56da37a plus the C_RAMP
change) read:

| Corner | Slope word | Near zero | Full scale |
|---|---|---|---|
| tt | 31 | +0.53 LSB | +1.73 LSB |
| ss_cold | 46 | +0.63 LSB | +4.08 LSB |
| ff_hot | 16 | -0.35 LSB | -2.61 LSB |

On the extracted comparator with M19 at 2 um (`signoff sim signoff/bioslope.toml channel
--corner C`, commit ca57637 and its docs), the same conversions read:

| Corner | Slope word | Near zero | Full scale |
|---|---|---|---|
| tt | 31 | +0.49 LSB | +3.71 LSB |
| ss_cold | 47 | +0.58 LSB | +2.03 LSB |
| ff_hot | 16 | +0.64 LSB | +0.38 LSB |

The row `channel_full_scale` (+-4 LSB) is met at every corner, with little margin. The slope
trim moves the slope in steps of about 0.6 %, which is 4.7 LSB at the full-scale pixel's 780
codes, so a trimmed die can sit up to 2.3 LSB off at full scale, and the extraction's small
change in the comparator moved ss_cold's word from 46 to 47. On top of that the channel reads
about +1.9 LSB more through VTINJ at the full-scale pixel's column levels (1.06 and 0.77 V at
ss_cold) than at the trim's 1.4 V. The two add at tt, 0.3 LSB inside the limit.
