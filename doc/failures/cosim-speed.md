# Whole-channel transients of 100 s per microsecond

**Seen in:** the first conversion decks with the logic in d_cosim. The analog clock (a pulse
source with 0.2 ns edges, through an adc_bridge into the logic) cost about 60 time points a
clock period at about 10 ms each with the PSP models, so one 1088 T conversion took over
15 minutes.

**Cause:** every clock edge is a sharp analog event that the solver has to resolve, although
no analog block uses the clock.

**Fix:** the 200 MHz clock is made inside the logic's bench top (`benches/cosim/cosim_top.sv`)
as an event clock. Only the logic's outputs and CMP cross between the domains. A trim run of
two conversions (256 T and 1088 T) now takes about 70 s (`signoff sim signoff/bioslope.toml
zero --corner tt`, schematic).

**Side effect:** when the solver rejects a step taken past a logic event, ngspice's Icarus
shim cannot roll the logic back and prints a time reversal. An input edge inside that window
reaches the logic late by the gap. `benches/spice.py` counts these lines and fails the run if
a gap exceeds one clock period, so a late CMP edge can move a code by one count at most. The
largest gap seen was 0.72 ns, in the wakeup bench's trim run at tt.

## The 1 ns step cap

**Seen in:** CI time. The conversion decks ran `.tran 1n`, and ngspice caps its step at the
print step when no maximum is given, so the quiet phases and the 5.44 us ramp were walked
at 1 ns. A trim run at tt took 152 s of CPU (18,542 accepted points).

**Fix:** the print step, and so the cap, is one clock period. The same trim deck took 64 s
(6,918 points) and both crossing times moved by under 0.1 ps. At tt the zero, channel and
active benches then gave the same codes as CI's run of 77e5a80, with the channel's code
error -1.119 against -1.137 LSB (its ideal code moved by 0.02 LSB) and every device voltage
within 0.2 mV (`signoff sim ... --corner tt --samples 0`, schematic with the extracted
comparator).
