# Full-scale pixel conversion reads 6 LSB low

**Seen in:** the channel bench's new full-scale conversion (6.2 nA of photo current, RUN 1088),
`signoff sim signoff/bioslope.toml channel --corner ss_cold --samples 0`, schematic channel with
the extracted comparator: code 777 against an ideal 783.3 from the sampled column levels
(signal 0.769 V, reset 1.062 V), so -6.3 LSB. The same run gave -2.1 LSB at tt and -5.8 LSB at
ff_hot. The gain bench, which converts 400 mV through VTINJ from the same column levels, read a
gain error of 0 % at ss_cold's own condition, so the loss is in the pixel path.

**What is known:** the error grows with the width of the store switches. In the same deck at
ss_cold it was -11.3 LSB with 1 um switches, -9.2 LSB at 0.75 um and -6.3 LSB at 0.5 um, while
the conversion near zero (25 mV) stayed within 0.7 LSB at every width. The pixel path differs
from the inject path in its column source (the pixel's follower instead of VTINJ through TINJ)
and in a column that keeps falling under the photo current while the stores sample it.

**Not fixed:** the cause has not been found. The row `channel_full_scale` (+-4 LSB) holds the
figure and is pending. The locked channel rows still judge the conversion near zero. A deck
that reads INP and INN against the column just after SHS and SHR open would split the error
between the two samples.
