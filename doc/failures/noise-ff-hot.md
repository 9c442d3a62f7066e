# Readout noise of 435 uV at ff_hot

**Seen in:** `signoff sim signoff/bioslope.toml noise --corner ff_hot`, schematic: 435 uV
against 400 uV (tt 396 uV, ss_cold 367 uV).

**Cause:** the ramp term is 363 uV, where the plan budgets 60 uV. The ramp's sink current is
copied through three mirrors (the trimmed NMOS bank, a PMOS mirror and an NMOS output mirror)
and the bias cell before them. Their small gate areas (1 to 2 um2 a unit) give 1/f noise that
the integration over a full-scale run of 1056 T keeps from 1 Hz up.

**Fix to try:** longer and larger mirror devices in the ramp generator and the bias cell,
which lower the relative current noise roughly as 1/L at a fixed current, checked against
the ramp bench's trim ranges and the headroom of the sink.
