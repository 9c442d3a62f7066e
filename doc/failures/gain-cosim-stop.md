# Gain bench stopped by the logic's shim at ff_hot and 0 C

**Seen in:** `signoff sim signoff/bioslope.toml gain --corner ff_hot --samples 0` on commit
c035de9 (extracted comparator with the IBL mirror). Both runs at 0 C (3.15 and 3.45 V) ended
with ngspice's exit code 1 after about 10.4 us of the conversion deck, following many
"time reversal" and "XSPICE time is behind vtime" messages from the Icarus shim. The other
ten runs of the row met it (worst -0.88 % at ff_hot, 85 C, 3.15 V).

**Cause:** not found. The comparator changed the analog solver's steps around the decision,
and the shim can't roll the logic back past a rejected step (the trap described for the
Icarus shim in the tool notes).

**What stopped it:** the analog solver, not the shim. The log ends with "Timestep too small"
on the level shifter of TINJ at 10.37 us, next to a logic edge, after the shim's time
reversals. The same deck ran through with a step cap of 2.5 ns instead of 5 ns (about 40 %
more CPU), and also with the trapezoidal method, which we did not adopt because it would move
every other figure.

**Fix:** a conversion deck that stops on "Timestep too small" is simulated once more with half
the step cap, and a second stop fails the run (`benches/conversion.py`, with tests). In the CI
run of 9078071 no deck needed the second run, because the ramp generator and stores of that
design moved the solver's steps.

**The rerun voided by its own note:** on the split-tail comparator (schematic) the gain deck at
ff_hot, 0 C and 3.45 V stopped on the same step and its rerun at 2.5 ns read 0.10 %, but
signoff threw the run away. The bench's note on the rerun quoted ngspice's error line, and
signoff reads a command bench's output for ngspice's own error lines. The note now names the
stopped run's log, which is kept beside the rerun's as `NAME_stopped.log`, instead of quoting
it (`benches/conversion.py`, with a test that the stopped log survives). In the CI run of
001da46 one deck needed the rerun (gain at ff_hot, 85 C, 3.45 V), and its figure was kept.
