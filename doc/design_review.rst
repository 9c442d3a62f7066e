Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second reading of
the plan. Each row below is a failing case that was shown on paper or in simulation, with
the fix that the design now carries and the bench or run that covers it. Rows C1 to C5 come from
the second reading; they were worked on paper first and then simulated as the last column
says. Rows D1 to D4 were found in simulation; D1 changed two blocks' ports, so both went
through the same review. Rows L1 to L9 come from the review of the first channel on the
schematic, which read every netlist, bench and log of a whole CI run. Rows S1 to S12 come
from the review of the signed-off channel, and rows A1 to A6 from the review of the
column-parallel array's plan, whose rows are not built yet. Every result quoted in
the README names its run.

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
     - ``gain`` (bow figures printed); ``inl`` with the model's fit at nine levels (S3).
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
     - After a power-down from rest, the first SHR moved the floating INN store by about
       0.3 V, and the input pair coupled part of that step onto INP. The first
       conversion read 2 LSB high at tt, 3 at ss_cold and 4 low at ff_hot
       (``signoff sim signoff/bioslope.toml wakeup``, schematic), so a wake-up test at
       zero input failed, and a trim read on that conversion was off by as much.
     - high
     - Closed by the sampling order of L3. MVB, a 6 uA pull-down on V_A added first, has
       been removed since: ``ramp`` at every corner, ``wakeup`` at ss_cold and ``gain`` at
       ff_hot gave the same figures without it.
     - ``wakeup`` from rest at every corner; no bench runs a warm-up conversion.
   * - D3
     - The input pair that meets the 1.7 mV offset sigma (L4) has about 60 fF of
       C_gs + C_gd a side, three times the plan's 20 fF kick budget. No pair size meets
       both with the kit's mismatch.
     - medium
     - The offset budget is kept and the kick budget is not. With the sampling order of L3
       the pair is balanced when INP goes floating and at the crossing. INN went floating
       with the pair steered by the signal, which bent the transfer (S3), until the
       first-stage tail was split while EQ is high. The gain bench's bow from crossing times
       stayed within 0.69 LSB at the four supply and temperature points of each corner in
       CI's run of 77e5a80, and read -0.95 LSB at 75 mV at tt, 27 C and 3.3 V
       (``signoff sim signoff/bioslope.toml gain --corner tt --at vdd=3.3 --at temp=27``,
       schematic channel, extracted comparator).
     - ``gain`` (bow at 75 and 150 mV from codes and from crossing times); ``make
       linearity`` at tt and ss_cold (``doc/linearity.md``): the bow grows smoothly to
       -0.99 LSB at 75 mV with no near-zero step, within 0.19 LSB of the model's straight
       segment from 0 to 75 mV.
   * - D4
     - The model's block simulations sampled the column through 20 kOhm with 0.35 us from
       SHS to RUN, where the channel samples through the column load and inject switch
       with 1.35 us. Their stores' difference was 0.5 to 0.9 mV off, and the pedestal fit
       took INP before the crossing, 4 % short a TO step. The model read 4 LSB above the
       transistors at full scale after its own trim at tt, against the 2 LSB allowed.
     - high
     - The fronts carry the channel's column (column load, inject switch, deselected
       pixel) and the sequencer's timing from SHS on, and the pedestal is fitted against
       INP at the crossing. Both trims then give TS = 38 and TO = 14 and the same codes.
     - ``agree`` and ``inl`` at every corner; ``tests/test_model.py`` (fronts' timing
       and column, pedestal fit). ``doc/failures/model-agreement.md``.
   * - L1
     - The ramp current chain ran in weak inversion on 1 to 4 um2 units: slope spread about
       4.3 % sigma, TS over eight dies from 36 to 61 at ss_cold, and a 1/f noise term of
       215 to 251 uV against its 60 uV budget.
     - high
     - Every ratio from IBIAS to RAMP at gm/I of 7 to 8 /V. The slope bank runs at 3.9 uA
       on 0.2 uA units of 1 by 15 um and is divided down to the 0.78 uA ramp current. The
       fixed part and the three upper bits are whole units.
     - ``ramp`` (one deck on one die, every bit stepped, four trim rows); 30 dies at tt in
       ``doc/ramp-mismatch.md`` (1.15 % sigma, TS 29 to 37); ``zero`` with eight samples;
       ``noise`` (ramp term 98 to 126 uV, still above its budget).
   * - L2
     - Level shifters drove internal nodes about 0.55 V beyond the rails on every edge, and
       the comparator's QL reached 1.465 V. Nothing judged it.
     - high
     - Cross-coupled keepers, weaker pull-downs and MIM capacitance on X and XB in
       ``lsup``. MOS capacitance on the comparator's Q, QB, QL, NOR1 and NOR2.
     - Rows ``device_voltage_*`` at every corner: the largest abs(V_GS) and abs(V_DS) of
       each device class beyond its supply, from ``active`` and ``powerdown``, at most 0.1 V.
   * - L3
     - The first conversion after a power-down from rest read +3 LSB at ss_cold and -4 LSB
       at ff_hot, because INP was sampled while INN still held its rest level. The same
       mechanism gave a bow of 1.75 LSB at 150 mV.
     - high
     - SHR closes together with SHS, with RRST closed and EQ high, and stays closed until
       the reset sample. Both stores sit at the column level with the pair balanced when
       SHS opens. No bench discards a conversion.
     - ``wakeup`` from rest at every corner (0.5 us); ``gain`` bow.
   * - L4
     - The comparator's offset was about 4 mV sigma, 2.3 times the plan's 1.7 mV, so about
       0.15 % of channels could not be trimmed.
     - high
     - Input pair of 24 by 0.6 um devices, two a side, drawn ABBA between dummies; first
       stage at 40 uA. 1.42 mV sigma over 100 dies (schematic).
     - ``make offset`` (``doc/comparator-offset.md``); ``zero`` with eight samples.
   * - L5
     - ``wakeup`` printed a constant as its figure whenever one cold conversion passed.
     - high
     - The bench sweeps the delay from enable to START from rest (0.5 to 2 us, one deck a
       delay) and after a short power-down, and prints the shortest delay from which every
       conversion is within 2 LSB, or the largest delay tried with its code error.
     - ``wakeup``; its pick is tested in both orders (``tests/test_wakeup.py``).
   * - L6
     - Benches fed the comparator from ideal sources at fixed levels, converted at the same
       levels at every corner and loaded blocks with single devices.
     - medium
     - ``comp_delay`` drives the comparator through the storage cell from the ramp
       generator, biased by the bias cell, at each corner's own column levels. The
       comparator's own bench uses kit stores, switches and a kit flop. ``gain`` converts
       from each corner's column reset level; ``headroom`` and ``ramp`` load the bias and
       ramp outputs with the ramp generator and comparator.
     - ``comp_delay`` in both configurations, ``gain``, ``headroom``, ``ramp``.
   * - L7
     - Trim and measure decks were separate runs with nothing showing one die; the trim
       deck's supplies were not checked, and VDDL had a default.
     - medium
     - Each conversion deck prints the threshold draw of every MOS, and a measure deck that
       differs from its trim deck fails. Every deck checks VDDA and VDDL; VDDL comes from
       the corner with no default. ``ramp`` runs on one die in one ngspice session.
     - Measure tests (``tests/test_voltages.py``); ``zero``, ``gain``, ``channel``.
   * - L8
     - The CI log showed no passing figures.
     - low
     - ``.ci/run`` prints the table of rows of each configuration after ``signoff run``.
     - CI log.
   * - L9
     - Docs disagreed on the first stage's I R, the cold-start error at tt and the trim
       run's conversion count; two failure notes cited runs that were not recorded; the
       crossings run was neither done nor listed.
     - low
     - Texts mended; unrecorded figures dropped from the notes; crossings run as a make
       target and recorded.
     - ``make crossings`` (``doc/crossings.md``); this table.
   * - S1
     - The zero code at ff_hot sat on its lower limit (29), because it drifted by about
       -2 LSB from the 27 C trim. About -0.55 LSB was the pedestal-to-sink ratio, whose
       sources mirrored a diode of another geometry.
     - high
     - The pedestal bits are stacks of the slope reference's own 3 by 7.5 um unit, whose
       share of the ramp current holds within 0.07 % over 0 to 85 C. The rest of the drift
       was the store switches' injection, which scales with VDDA and does not cancel
       between INP and INN; the SHS and SHR switches are 0.5 um wide instead of 1 um.
     - ``drift`` (nominal die trimmed at 27 C, converted at 0 and 85 C at both supply
       ends) and its row ``zero_drift`` (1 LSB) at every corner; ``zero``;
       ``doc/failures/zero-drift.md``.
   * - S2
     - The zero row never converted at the dark pixel's own column level, and no transistor
       run converted the pixel at full scale.
     - high
     - The zero bench also converts the dark pixel, started where a line of the channel's
       own sequence leaves it, and prints the code farther from 32. The channel bench adds a
       full-scale pixel conversion (RUN 1088), whose ideal code comes from the stores while
       they track. The full-scale loss was SHS opening on the edge on which RST rises: the
       sequencer now opens SHS one period earlier and keeps SEL on one period past SHR. Both
       rows of the project's own are still open: at ff_hot the photodiode's own leakage adds
       up to 3 LSB to the dark code, and at ss_cold the slope trim's step and the channel's
       level dependence leave 4.1 LSB at full scale.
     - ``zero_code_both`` and ``channel_full_scale`` rows (pending);
       ``doc/failures/dark-pixel-lag.md``, ``doc/failures/full-scale-pixel.md``.
   * - S3
     - INL was 1.34 LSB at ff_hot, and the model could not be wrong between its four
       fitted levels, where agreement was also judged. About 60 fF of input-pair gate
       capacitance a side on INN, and its level dependence, made the bow.
     - high
     - The model's level terms come from block simulations at nine levels over 0 to 400 mV,
       with five fit-quality figures bounded by rows, and the model is trimmed on blocks at
       27 C and nominal supplies. ``agree`` also compares 250 and 325 mV and the 300 mV
       trim reading. The bow was the INN half's gate charge at the moment SHR opens, which
       depended on the signal because the pair was steered by it. The first stage's tail is
       split while EQ is high (M47), so each half carries its own current at that moment,
       and INL fell to 0.12, 0.10 and 0.17 LSB at tt, ss_cold and ff_hot on the schematic
       comparator. Cascodes, a lower tail current and a smaller pair, tried before, did not
       help.
     - ``inl`` and its ``model_fit_*`` rows at every corner; ``agree`` with
       ``model_agreement_unfitted`` at every corner; ``make linearity`` at tt, ss_cold and
       ff_hot (``doc/linearity.md``); ``doc/failures/comparator-inl-capacitance.md``.
   * - S4
     - The slope trim sat off centre: over 30 dies ss_cold needed TS 47 to 58, five words
       from the top.
     - medium
     - C_RAMP is 9.6 pF, which puts the centre back after the split tail (S3) took 7 words
       off every corner. Over 30 dies a corner the slope word lies at 29 to 35 (tt), 44 to
       51 (ss_cold) and 14 to 20 (ff_hot), the start word at 9 to 21, so every die keeps at
       least 9 words to either end, and the VTINJ zero code lies at 31 to 34. The leftover
       bias branch (MVB) is removed. The pedestal source still runs outside STEP: stopping
       it dumps its drain charge onto RAMP, which brings back supply drift.
     - ``ramp`` and ``gain`` print the trim words at every corner; ``make mismatch``
       (``doc/mismatch.md``); ``make crossings`` (``doc/crossings.md``).
   * - S5
     - The gain row rests on a drift-free 5 uA reference, and the datasheet allowed the
       system's reference more drift than the 30-die run leaves.
     - medium
     - The datasheet gives the system's reference 0.43 % between trim and use (74 ppm/K),
       which is what the worst of 90 dies at 85 C and 3.15 V leaves (-1.07 % at ff_hot).
     - ``doc/datasheet.md``; ``doc/mismatch.md``.
   * - S6
     - The flow's count read 0 from a blank KLayout report, and nothing read the timing
       script's violator and unconstrained-endpoint sections. Both corners used nominal RC.
     - medium
     - The reader fails on a report of another cell or deck, or one that lists no rule, on
       any violator line and on any ``check_setup`` finding other than the first
       synchroniser flop and ``cmp``. The slow corner is timed with max RC and the fast one
       with min RC (the nominal extraction scaled by 1.12 and 0.88).
     - ``flow``; ``tests/test_flow.py`` (a test for each reader and each failure).
   * - S7
     - Measurement code had no tests: the INL end points, ``conversion.Result.ideal``,
       ``python3 -m trim`` and the model's parameter writer. The model's INL was trimmed
       on blocks at the corner's own temperature and supplies.
     - medium
     - Known-answer tests for each, with swapped levels, a factor of 2 in the LSB and
       missing or garbled input. ``python3 -m trim`` now refuses digits that are not ASCII.
       ``Result.ideal`` returning nan for a nan level is listed as a miss.
     - ``tests/test_known_answers.py``; ``inl``.
   * - S8
     - In the comparator's layout INP's track carried 11.4 fF against INN's 9.7 fF, with
       unequal coupling to the first stage's outputs; M17 was an hv NMOS of L = 0.45 um
       whose gate can rise toward VDDA.
     - medium
     - M17 is 4 by 0.6 um, so every hv NMOS whose gate can see VDDA has L of at least
       0.6 um. The layout is folded into seven rows, 53.9 um wide, mirrored about the
       slice's centre line, with the pair as a common centroid and INP/INN, OUT1 and OUT2
       on mirrored tracks of equal length (INP 13.9 fF, INN 14.1 fF).
     - ``signoff/comparator.toml`` (DRC, LVS, extracted delay and the ``width`` row);
       ``make parasitics``; ``doc/comparator-layout.md``.
   * - S9
     - Smaller points: the ramp's noise term over its budget, the channel's current over its
       budget, a leftover bias branch and an always-on pedestal source in the ramp
       generator, a wake-up figure that was the sweep's first point, an overdrive curve
       from a saturated preamp, ``comp_delay`` at 0 C levels at 85 C, docs that named
       people and machine paths, and ``.ci/run`` without ``patch``.
     - low
     - The wake-up sweep starts at enable; the overdrive curve steps from a settled preamp;
       ``comp_delay`` takes each temperature's own column levels; the docs were mended; CI
       installs ``patch``; the ramp generator's leftover bias branch is removed. The ramp's
       noise term and the channel's current are still above their budgets, and the pedestal
       source still runs outside STEP (S4).
     - ``wakeup``, ``make curves``, ``comp_delay``, ``noise``, ``active``.
   * - S10
     - The logic's bench top held eight run lengths and took ``conversion % 8``, so a ninth
       conversion silently ran the first one's length.
     - medium
     - The pedestal bits are stacks of the slope reference's own 3 by 7.5 um unit, whose
       share of the ramp current holds within 0.07 % over 0 to 85 C. The rest of the drift
       was the store switches' injection, which scales with VDDA and does not cancel
       between INP and INN; the SHS and SHR switches are 0.5 um wide instead of 1 um.0
     - ``drift`` (nominal die trimmed at 27 C, converted at 0 and 85 C at both supply
       ends) and its row ``zero_drift`` (1 LSB) at every corner; ``zero``;
       ``doc/failures/zero-drift.md``.0
   * - S11
     - The column levels that ``comp_delay``, ``gain`` and ``linearity`` read were typed in
       from an earlier headroom run.
     - medium
     - The pedestal bits are stacks of the slope reference's own 3 by 7.5 um unit, whose
       share of the ramp current holds within 0.07 % over 0 to 85 C. The rest of the drift
       was the store switches' injection, which scales with VDDA and does not cancel
       between INP and INN; the SHS and SHR switches are 0.5 um wide instead of 1 um.1
     - ``drift`` (nominal die trimmed at 27 C, converted at 0 and 85 C at both supply
       ends) and its row ``zero_drift`` (1 LSB) at every corner; ``zero``;
       ``doc/failures/zero-drift.md``.1
   * - S12
     - Through the pixel the first line after power-up or a long pause overflows, and dark
       lines then read high while the soft reset recovers.
     - medium
     - Not fixed; the datasheet says to discard them.
     - No bench; ``wakeup`` uses inject.
   * - A1
     - Two array edges, each with its own ramp generator, shared one TS word, so about one
       die in four missed the gain row on one edge.
     - high
     - The array block is one edge of 256 columns with its own ramp generator and trim
       words.
     - Not built yet: the array's gain row with mismatch.
   * - A2
     - A comparator at 25 uA can't make 20 ns at ss_cold, and a slow comparator's drift
       over 0 to 85 C is worth almost 2 LSB.
     - high
     - The comparator's later stages run from a bias line of their own (IBL), and its delay
       and drift are measured on the extracted layout at each corner. Its current was kept,
       because the delay row holds (16.8 ns at ss_cold, 85 C, extracted, in
       ``signoff run signoff/comparator.toml`` on the folded layout with the split tail).
     - ``comp_delay`` in both configurations; ``comp_drift`` with the
       ``comp_delay_drift`` row (2.5 ns). The array's rows are not built yet.
   * - A3
     - Column offsets of +-12 mV around a zero at 32 overflow or clip the 1088 T run.
     - high
     - The array's shared TO puts the raw zero at 64, the run is 1152 T, and readout gives
       the raw code minus a 7-bit word.
     - Not built yet: the array's zero and full-scale rows.
   * - A4
     - Crosstalk of a flat field through the shared ramp: kick and load step of 256
       columns on one line.
     - high
     - Kick charge at most 0.02 fC a column: the IBL line keeps the latch's pull-ups off the
       tail bias, so a decision no longer moves the first stage's tail. The ramp driver and
       the crosstalk figure are not built yet.
     - ``kick`` with the ``comparator_kick`` row (0.02 fC);
       ``doc/failures/comparator-kick.md``. Crosstalk by the model is not built yet.
   * - A5
     - Offset words from one conversion carry its read noise.
     - medium
     - Each word is the mean of 32 conversions.
     - Not built yet: the array's trim tests with noisy codes.
   * - A6
     - A 3.3 V control line across 8 mm delays SHR past RRST and STEP at the far columns.
     - medium
     - The array's sequence opens SHR at least 4 T before STEP and RRST; controls are
       rebuffered every 32 columns.
     - Not built yet: the slice driven through the control lines' wire loads.

Tests of the parts
------------------

Each part of the channel that has no failing case above is covered as follows. Planted
faults are patches that ``signoff run`` applies to a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Part
     - Test
     - Planted fault
   * - Real-number model (``model/``)
     - ``inl`` and ``agree`` at every corner, each with its own block simulations;
       ``tests/test_model.py`` (parameter file, fits, transition levels)
     - ``rampgen_cascode_diode.patch``: the ramp sink's cascode gate on its drain, caught
       by the ``inl`` row
   * - Counter and control (``rtl/``)
     - ``logic`` (self-checking bench around the model, every phase and trim end) and
       ``reset`` (inputs unknown or random through reset) in Icarus;
       ``tests/test_logic_bench.py``, ``tests/test_logic_reset.py``
     - ``counter_overflow_edge.patch``: overflow taken from the window's end, caught by
       the ``logic_bench`` row
   * - Logic through the stock OpenROAD flow (``flow/``)
     - ``flow`` (routing, antenna and DRC markers, slack at slow with max RC and fast with
       min RC, 5 % derate, violator and ``check_setup`` sections);
       ``tests/test_flow.py``. Chip-level density rules are printed and not counted.
     - none
   * - Comparator layout (``layout/``)
     - DRC, LVS and the extracted delay in ``signoff/comparator.toml``
     - ``comparator_gate_wire.patch``, caught by LVS
   * - Column load
     - ``headroom`` at every corner
     - ``colload_short_sink.patch``, caught by the ``load_headroom`` row
   * - Datasheet curves and table (``doc/plots/``)
     - ``tests/test_plots.py``, ``tests/test_corners.py``
     - none

