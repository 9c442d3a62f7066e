# Logic verification

The counter and control (rtl/) are checked in Icarus by two command benches, each run once
because no corner bears on them. Both compile the RTL from source into their own run folder,
so a stale image can never stand in for the RTL under test.

## Logic bench

The testbench (`benches/logic/logic_tb.sv`) runs `bioslope_logic` around the channel's
real-number model, so the comparator edge that ends every count comes from the model. Beside
it runs a reference written from the conversion table and the port behaviour of the
registers, never from the RTL. Between clock edges it compares every output with the
reference:

- the ten controls against their phase lengths (SEL 200, SHS 150, RST 100, SHR 150, STEP 20,
  RUN equal to the run length, then two drain cycles), with SHR closing with SHS, EQ and LRST
  on from SHS to the end of STEP, LRST held for the first 4 cycles of RUN, and RRST opening
  1 T before SHR opens and staying open through RUN,
- TINJ in place of SEL and no RST in test-inject mode,
- pd, ts and to against the words written, including their reset values,
- DONE rising on the edge that ends the drain, the code and overflow flag valid as DONE rises
  and holding until the next start, and a cleared code after a power-down.

The expected code comes from the model's `crossing_ns`. Code N means that CMP rose within
period N after the edge that raises RUN, and with no rise inside the run the code is RL - 1
with the overflow flag set. A crossing inside the latch hold reads as code 4, because the
latch is released only then. The testbench writes both rules itself, and adds that a crossing
within 0.05 T of a clock edge may read on either side. Where neither a hold nor an edge blurs the reading, it
also checks that its code equals the model's `expected_code`, which holds the same rules.

A case is one conversion or one scenario, and it fails once however many checks it misses.
The bench prints the cases that failed and their count as `logic.failures`.

| cases | what they cover |
|---|---|
| 48 | TS of 0, 31, 32 and 63 against TO of 0, 15, 16 and 31, each at dV = 0, 400 mV and one random level |
| 60 | random reset levels (1.28 to 1.95 V), dV (-10 to 410 mV) and trim words, every fourth in test-inject mode |
| 27 | run lengths 1, 2, 3, 5, 64, 128, 1087, 1088 and 2047, each at dV = 0, 50 and 450 mV |
| 7 | crossings inside the latch hold and at its release, also with runs of 4 and 5 cycles |
| 8 | overflow, and crossings in the last three periods of 128 and 1088 cycle runs |
| 12 | test inject at random levels and trims |
| 22 | power-down written in the first, a middle and the last cycle of every phase, and on the edge that raises DONE. Starts while powered down are ignored and the conversion after waking reads normally. |
| 4 | starts during a conversion, including on the edge that ends it, and a start right after it |

The model takes its parameters from `tests/cases/logic_bench.params`, round figures near
the typical corner. The seed is fixed (+seed=1). One run covers 188 cases and 193 conversions
in about 10 s (`signoff sim signoff/bioslope.toml logic`), with no failure on the present RTL.
The Python side refuses a run whose tally is missing or disagrees with the printed failures,
or that ran no overflow, latch hold, test-inject or power-down case.

A run length of 0 is not exercised. The sequencer runs it as one cycle, and nothing above the
RTL defines it.

## Reset test

The reset testbench (`benches/logic/reset_tb.sv`) asserts reset ten times between clock
edges. The first comes at power-up with the clock and every input unknown. The second comes
after part of a conversion and stops the clock, again with every input unknown. The other
eight come after a random stretch of a conversion with the clock running, while the inputs
take random values each cycle, with unknown bits among them in half of these trials. Each
trial then releases reset with idle inputs and looks for x or z on every output, once in
reset and on each of the 8 cycles after it. `reset.unknown_outputs` counts the outputs
that were ever unknown.

The tests under `tests/` run it on copies of the RTL that leave `done`, `eq` or `to` unreset
or `ovf` undriven, and each reads exactly one unknown output.

Note that Icarus 13 misreads `$isunknown` on a long concatenation of wires (it returns 1 for a
36-bit one whose parts all read 0), so both testbenches test for x with an XOR reduction.

## Planted fault

`tests/faults/counter_overflow_edge.patch` takes the overflow flag from the end of the count
window instead of from the synchronised comparator. A crossing in the last period of a run is
captured on that same edge and is then flagged as an overflow. On a patched copy the logic
bench reads 4 failures: both last-period crossings, at RL 128 and 1088, and both crossings at
the release of the latch with RL 5.
