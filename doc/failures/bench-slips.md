# Bench slips found by their own runs

Each of these made a bench fail or print a wrong figure. All were seen in `signoff sim` runs
at tt on the schematic, and each is fixed in the bench.

| Seen | Cause | Fix |
|---|---|---|
| `$value$plusargs's second argument must be a variable` | Icarus will not read a plusarg into an array element | read into a variable, then copy |
| `measure c1_code10 ... out of interval` | the code was read after the end of the transient once the logic's start latency grew | read a fixed 8 cycles after RUN ends (`READ_AFTER`) |
| `RUN rose at 5.1127e-06 s, not 5.1200e-06 s` | the event clock's rising edges fall at 2.5 ns + k 5 ns, so the latency from START is 2.5 cycles | `LATENCY = 2.5` |
| gain: `unknown subckt ... pixel3t` | the bench's cell list left out the cells of the whole channel | list every cell |
| active: `c0_tcmp ... out of interval` | the only conversion read the photodiode from its start level, above the reset level, so CMP never rose | two conversions, the second measured |
| wakeup: `wake_us is 2e-06` | the figure was printed in seconds | printed in us |
| wakeup at ff_hot in the project's CI: `FileExistsError: ... cosim.vvp` | the bench's decks run in parallel threads, and each one removed and remade the link to the logic's image in the shared run folder, so two threads could both remove and then both make it | each thread makes its link under its own name and renames it into place (`tests/test_conversion.py` runs 200 links from 16 threads; it fails on the old code) |
| model fault: the storage fault was caught only because the model's trim failed (start word out of range) | a signal store a tenth of its size moves the offset beyond the start trim, so the inl row read no figure at all; a quarter-size store gave 1.16 LSB, under the limit | the fault is now the ramp sink's cascode gate tied to its drain, which the INL figure itself catches (3.8 LSB at tt) |
| gain mismatch run at 0 C and 3.15 V | the sweep's temperature was chosen from an earlier CI run; the CI run of 77e5a80 had its largest gain error at 85 C | the run was stopped after 33 dies and repeated at 85 C and 3.15 V (`doc/mismatch.md`) |
| comp_delay: 144 s a run in CI | the deck capped the step at 0.1 ns over a 1.2 us transient | a 0.5 ns cap, with delays within 0.02 ns at tt |
