# Model agreement lost at the trim word's boundary

**Seen in:** `signoff sim signoff/bioslope.toml agree --corner tt --samples 0` on commit
c035de9, extracted comparator: 7 LSB against the 2 LSB row. The transistors read 53 and
849 at the 0 and 300 mV trim inputs and trim to TS 38. The model, trimmed on its own,
chooses TS 37 and reads 1060 at full scale against the transistors' 1053. With the
transistors' words the model agrees exactly (0 LSB).

**Cause:** `python3 -m trim 53 849` gives TS 38 and `python3 -m trim 53 847` gives TS 37, so
the transistors' reading sits one code above a word boundary, and a model that is 1 code low
at the 300 mV reading (0.13 % of the span) picks the other word, which is 7 codes at full
scale. The comparator with the IBL mirror moved the transistors' reading onto the boundary.
The row was not tuned back, because a comparator change that moves the reading also moves
the model's blocks.

**Left open:** the row is missed at tt on this commit.
