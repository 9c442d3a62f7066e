Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second reading of
the plan. Each row below is a failing case that the reviewers could show, with the fix
that the design now carries and the bench or run that covers it. Rows C1 to C5 come from
the second reading; they were worked on paper first and then simulated as the last column
says. Rows D1 and D2 were found in simulation; D1 changed two blocks' ports, so both went
through the same review. Every result quoted in the README names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One rppd-loaded PMOS stage with a gain of 30 needs I R of 2 V or more, which
       pushes the input pair into triode at the lowest full-scale column level (ss, 0 C).
     - high
     - Two rppd-loaded PMOS-input stages, the first at I R of about 0.3 V (gain about
       4.5), the second with a gain of about 8.
     - ``comp_delay`` at both ends of the input range, with the preamp gain and the
       pair's V_SD margin printed.
   * - R2
     - A pedestal from rppd taps has a time constant of about 0.8 us on the 10 pF ramp
       capacitor, so only 12 % of it arrives within the 20 T step and zero reads 8 to 11.
     - high
     - The pedestal is a charge packet: a PMOS source mirrored from the slope-trimmed
       reference runs for exactly 20 T. RRST opens 1 T before SHR opens.
     - ``ramp`` prints the pedestal from RAMP in transient at TO = 0, 16 and 31;
       ``zero`` and ``channel``.
   * - R3
     - Trim end points sat exactly on the locked rows, and a resistor pedestal moved
       with the sheet resistance corner.
     - high
     - Slope sink of 124 + TS units out of 156 (-20.5 % to +19.9 %). The pedestal is
       ratiometric to the ramp current at 2.1 LSB a step.
     - ``ramp`` (four trim-range rows) at every corner, slope trimmed first.
   * - R4
     - In power-down the 5 uA reference still flows into the bias diode through a
       pull-down (5 uA against 100 nA); opening the pin leaves an ideal source with
       nowhere to go.
     - high
     - A series switch in the bias cell opens IBIAS. The bench's reference is a
       compliance-limited source from VDDA that stays on and is counted.
     - ``powerdown`` at ff_hot with the reference on; ``wakeup``.
   * - R5
     - 400 mV full scale reads 32 + 1024 = 1056, above a 10-bit counter.
     - high
     - 11-bit codes and a 1088 T run; resolution stays 10 bits.
     - ``gain`` at 400 mV with 11-bit codes.
   * - R6
     - Miller kick through the input pair into the floating stores depends on the
       preamp's state when each store opens, so the code error depended on the signal
       below about 120 mV.
     - high
     - First-stage swing of 0.3 V, first stage equalized while SHS and SHR are closed,
       input pair C_gs + C_gd at most 20 fF a side. Benches sample through the real
       switches and leave the stores floating.
     - ``gain`` conversions at 0, 75, 150 and 400 mV; ``channel``.
   * - R7
     - The kit rates hv V_GS at 3.3 V while VDDA reaches 3.45 V.
     - medium
     - L >= 0.6 um on every hv NMOS whose gate can see VDDA. The datasheet states the
       4.5 % excess over the kit's rating.
     - ``active`` and ``powerdown`` print the largest V_GS of each device class.
   * - R8
     - 20 level shifters were counted where 21 were needed (22 since C5).
     - low
     - 22 copies, counted in the leakage budget.
     - ``powerdown``.
   * - R9
     - The slope-trim centre lay off the corner spread.
     - low
     - I_mid = 0.84 uA, so tt sits near mid-code.
     - ``ramp``, ``zero``, ``gain`` and ``channel`` print the trim words found.
   * - C1
     - A die with its slope 20 % low and a -12 mV offset crosses before RUN at TO = 16,
       so the zero-input trim code clips near 3 and both trim words come out wrong.
     - high
     - Both trim codes are read at TO = 24 and the start word is computed from there;
       the extreme codes are then about 12 and 1049.
     - The trim procedure's tests; every trimming bench reads at TO = 24.
   * - C2
     - The gain bench held no bias cell, so a supply-dependent bias mirror moved the
       full-scale gain unseen.
     - medium
     - The gain bench converts through the whole channel (inject path), so the bias
       cell sets the ramp current in the 27 C trim and at every supply and temperature.
     - ``gain`` at 3.15 and 3.45 V, 0 and 85 C.
   * - C3
     - The comparator's kick changes with the input level, which a gain reading at 0
       and 400 mV can't separate from a bow of 2 LSB or more.
     - medium
     - The gain bench also converts at 75 and 150 mV at every corner and prints the
       deviation from the straight line through 0 and 400 mV.
     - ``gain`` (bow figures printed); the model's fit is not built yet.
   * - C4
     - A wake-up test near zero input passes while the ramp current still settles,
       since pedestal and slope scale together.
     - medium
     - The wake-up bench also measures the ramp slope during RUN against its settled
       value and accepts the conversion only if the full-scale code computed from it
       is within 2 LSB.
     - ``wakeup``.
   * - C5
     - The latch was released on the edge that ends equalization, so a second-stage
       offset of +10 mV could set it at once at zero input.
     - high
     - A separate EQ control: EQ falls at the start of RUN and LRST 4 T later. That
       adds one level shifter (22 in all) and one comparator port.
     - ``comp_delay`` releases LRST 4 T after EQ; ``zero`` with mismatch.
   * - D1
     - In power-down, with IBC and IBR off, the comparator's SETB node and the ramp
       generator's follower gate float. SETB rests mid-rail and its inverter draws about
       23 uA; the follower leaks 0.4 uA through the dump path (18.7 uA in all at tt).
     - high
     - The comparator and the ramp generator each take the level-shifted power-down on a
       PD port. NMOS clamps hold SETB, the follower gate VGA and the sink mirror gate NS
       low.
     - ``powerdown`` at every corner (0.78 nA at tt after the fix, from
       ``signoff sim signoff/bioslope.toml powerdown --corner tt`` on the schematic).
   * - D2
     - After a power-down from rest, the first SHR moves the floating INN store by about
       0.3 V, and the input pair couples 0.5 % of that step onto INP. The first
       conversion reads 3 LSB high at tt (``signoff sim signoff/bioslope.toml wakeup
       --corner tt``, schematic), so a wake-up test at zero input fails, and a trim read
       on that conversion is off by as much.
     - high
     - Open. A 6 uA pull-down on V_A (MVB) removed the ramp node's part of the error.
       Test programs and benches discard the first conversion after power-up. Holding
       INN near its working level through power-down is the fix to try.
     - ``wakeup`` (its first conversion wakes from rest); ``zero``, ``gain`` and the trim
       run a warm-up conversion first.
