# Misses found by the known-answer tests

The known-answer tests of the INL end points, `conversion.Result.ideal`, `python3 -m trim`
and the model's parameter writer (`tests/test_known_answers.py`) feed each one a swapped
reset and signal, a factor of 2 in the LSB, and a missing or garbled input. Three inputs got
through.

| Seen | Cause | Fix |
|---|---|---|
| `python3 -m trim ５２ 848` printed `ts = 38`, `to = 14` | `str.isdigit` takes any Unicode digit, and `int` reads full-width digits | a code must be ASCII digits (`trim/procedure.py`) |
| `python3 -m trim ² 848` stopped with a traceback | `isdigit` takes superscripts, which `int` refuses, so the error escaped `TrimError` | the same check |
| `Result.ideal` of a conversion whose sampled level is nan (a failed measure) returned nan | the property does arithmetic on whatever it is given | not mended: `benches/conversion.py` belongs to the channel benches. The test stays in as an expected failure with this reason |

The INL end points had no check of their own. A sweep on twice the LSB, or a counter at half
the rate, gave end points and a peak INL without complaint. `inl.end_points` now refuses a
sweep off its grid, a missing conversion at 0 or 1024 LSB, an overflow in range, and a span
from zero input to full scale outside 1024 codes +-20 %.
