# Dark pixel reading above zero

**Seen in:** the zero bench's dark conversion, `signoff sim signoff/bioslope.toml zero --corner
ff_hot --samples 0`, schematic: the first cut read code 74 (a pixel reset once from a PD of
2.0 V). Started from a level that 400 resets of the pixel alone left behind, the nominal die read
35 at ff_hot with an ideal code of 34.0, and 35 to 37 over five mismatch dies (VTINJ 32 to 34 on
the same dies).

**Causes:** four things, each found in scratch decks of the zero bench.

1. ngspice puts GMIN (1e-12 S) across every junction, and the kit's photodiode is four junctions
   in parallel. At 2.67 V that drew 10.7 pA out of PD at every corner, against 16 fA of modelled
   leakage at tt. Over one line it read as about 1.5 LSB of dark signal. The dark decks now set
   GMIN to 1e-15 S, which leaves 1 pF stores within 2 uV over a conversion.
2. The pixel alone, with SEL low, settles at another level than in the channel. With SEL low the
   follower's source floats up for as long as SEL stays low and lifts PD through the follower's
   gate, by 20 to 30 mV. A level read while SEL is low therefore depends on how long it has been
   low, and the start level taken from the pixel alone was about 10 mV off.
3. The kit's photodiode leaks 8.6 pA at 85 C and 2.67 V (a dark current of 2 uA/cm2), far above
   the bench's own 10 pA/cm2 at 27 C. Over the bench's 3.86 us line this is a real dark signal of
   about 1.3 LSB at ff_hot. A line of the full RUN 1088 (8.66 us) would double it.
4. RRST opens one period before SHR, and its step kicks the column through C_R. The ideal code
   read the reset level at SHR's edge, 0.5 mV low at ff_hot, which hid 1.3 LSB of the channel's
   own error in the reference.

**Fix:** the dark conversion starts PD where one line of the channel's own sequence returns it.
A cheap deck holds the pixel, the column load, the stores, the bias and the channel's level
shifters, driven with the sequencer's phase lengths, and runs two lines from a start level. It
compares PD just before SHS opens in both lines. The start is searched by regula falsi between
one line from 2.0 V (which a soft reset lifts to within 80 mV of the level) and a bracket
50 mV wide, and the search ends when a line moves PD by less than 40 uV (0.1 LSB at the
column). At 85 C the leakage stops the soft reset's creep, so the search finds a true level.
At 27 C and below nothing stops it, and the change stays near 30 uV for every start above the
level, so the search ends at the first start where a line lifts PD by under 40 uV. The search
takes 7 to 9 line decks, about 15 s of CPU a die. The ideal code now reads both levels on the
stores, with the reset level read as RRST opens.

The zero bench prints the pixel's own part (`dark_pixel_lsb`, the ideal code minus 32) and the
channel's part (`dark_error_lsb`, the code minus the ideal code) beside `code_farther`. On the
nominal die at ff_hot the dark pixel read 33: 1.35 LSB of the pixel's own dark signal and
-0.35 LSB from the channel. Over eight dies a corner (`signoff sim signoff/bioslope.toml zero
--corner CORNER --samples 8 -j 2` on commit 339b997, schematic, comparator extracted):

| Corner | Dark column | Dark code | Pixel's own | Channel | VTINJ code | CPU a die |
|---|---|---|---|---|---|---|
| tt | 1.56 to 1.66 V | 32 to 33 | +0.07 to +0.12 LSB | -0.1 to +0.9 LSB | 32 to 33 | 115 s |
| ss_cold | 1.33 to 1.35 V | 32 to 33 | -0.04 to -0.01 LSB | 0.0 to +1.0 LSB | 33 to 34 | 116 s |
| ff_hot | 1.76 to 1.79 V | 33 to 37 | +0.5 to +3.2 LSB | -0.4 to +1.8 LSB | 32 to 33 | 121 s |

The row `zero_code_both` stays pending on ff_hot's 37. What is left there is mostly the pixel's
own dark current at 85 C and its spread from die to die, which the channel can't remove, and
about 1 LSB of the channel's offset at the dark column against VTINJ's 1.4 V. The dark column
at tt is not pinned down: with no leakage to stop the creep, it is wherever the search stops
within the creep region.
