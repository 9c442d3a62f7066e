# Gate-voltage measures refused by ngspice

**Seen in:** `powerdown` and `active`: "More than 99 function calls to par()".

**Cause:** each device's largest gate voltage was a `.meas ... max par('...')` expression,
over 300 of them, and ngspice allows only 99 such calls.

**Fix:** each device gets a behavioural source that follows its largest gate voltage on a
node of its own, and the `.meas` reads that node. The measures start at 1 us, after the
supplies and the level shifters have settled, because the power-up from rest is not normal
operation.
