# bioslope

bioslope is a 10-bit single-slope column readout channel on IHP SG13G2. It digitizes one
column of a scintillator-coupled x-ray line sensor for step-and-shoot mammography. A 3T
pixel's signal and reset levels are held on two 1 pF MIM capacitors, and the ramp drives the
bottom plate of the reset capacitor, so the comparator subtracts the two samples in the
analog domain while a 200 MHz counter measures the crossing. A 6-bit slope trim and a 5-bit
start trim are set once on the production tester, so gain and offset come off the tester
already right for each die.

Full scale is 400 mV at the pixel output (1 LSB = 0.39 mV), zero input reads code 32, and
codes are 11 bits wide so that full scale (1056) fits. The analog supply VDDA is 3.15 to
3.45 V, the logic supply VDDL 1.08 to 1.32 V, over 0 to 85 C.

```
 VDDA 3.3 V                                                 VDDL 1.2 V
  pixel3t ──COL──┬──────────── storage ──INP──┐
  (RST SEL PD)   │  colload    SHS  C_S 1p    ├─ comparator ── CMP ──── logic (rtl/)
                 │  (sink +    SHR  C_R 1p    │  2 preamp stages,         synchroniser,
  VTINJ ─TINJ────┘   inject)   RAMP─┴─INN─────┘  EQ, latch, LS            11-bit counter,
                               rampgen: sink I_RAMP (TS), pedestal (TO)    sequencer, registers
  IBIAS ── bias ── VBN VBC (colload), IBR (rampgen), IBC (comparator); opened in power-down
  control: logic (1.2 V) ── lsup x22 ── 3.3 V gates of every switch and trim bit
```

## How a conversion runs

The sequencer walks one conversion in clock periods T of 5 ns:

| Phase | Length | What happens |
|---|---|---|
| SEL | 200 T | the column settles to the pixel's signal level |
| SHS | 150 T | both stores sit at the column's signal level (SHS and SHR closed, RAMP held); the comparator's first stage is equalized and its tail split in two halves; SHS opens 1 T before RST rises |
| RST | 100 T | soft reset of the photodiode |
| SHR | 150 T | C_R, still closed since SHS, follows the column to its reset level; RRST opens 1 T before SHR; SEL (or TINJ) stays on 1 T past SHR |
| STEP | 20 T | the pedestal: a current packet from the trimmed reference charges C_RAMP |
| RUN | run length (1088 T) | RAMP falls at about 78 uV/ns and the counter runs until CMP rises |

INN follows the reset level plus the pedestal minus the ramp, and INP holds the signal
level, so CMP rises when the ramp has covered the pedestal plus the pixel's swing dV. The
code is 32 + dV / LSB. EQ falls as RUN starts, which joins the first stage's two tail
halves, and the latch is released 4 T later. With no crossing the code is 1087 and the
overflow flag is set.

Trim uses the test-inject path. With the pixel deselected, VTINJ is stepped by 0 and by
300 mV, two codes are read at TO = 24, and `trim/` returns both words in one pass (`python3
-m trim CODE0 CODE300`). Through the inject path the first conversion after power-up is read
like any other; through the pixel it is not (the datasheet's Timing section).

SHR closes together with SHS, so both stores hold the column level with the comparator
balanced when SHS opens, whatever they held before. A conversion from rest therefore reads
the same code as one that follows another conversion of the same column levels
(`doc/failures/cold-start.md`).

While EQ is high the first stage's tail is split, so each half of the input pair carries its
own current when SHR opens. INN's gate charge at that moment then does not depend on the
signal that INP holds, and the charge that INN keeps until the crossing is linear in the
level (`doc/failures/comparator-inl-capacitance.md`).

## Blocks

| Block | Source | Ports |
|---|---|---|
| pixel3t | `cells/pixel3t.sch` | VDDA RST SEL PD COL VSS |
| colload | `cells/colload.sch` | VDDA COL VTINJ TINJ VBN VBC VSS |
| storage | `cells/storage.sch` | COL SHS SHR RAMP INP INN VSS |
| rampgen | `cells/rampgen.sch` | VDDA IBR RRST STEP RUN PD TS[5:0] TO[4:0] RAMP VSS |
| comparator | `cells/comparator.sch`, drawn in `layout/comparator.tcl` | VDDA VDDL INP INN IBC EQ LRST PD OUT VSS |
| bias | `cells/bias.sch` | VDDA IBIAS PDA VBN VBC IBR IBC VSS |
| lsup | `cells/lsup.sch` | VDDA VDDL A Y VSS |
| channel | `spice/channel.spice` | VDDA VDDL VSS IBIAS VTINJ PD, the 1.2 V controls, TS, TO, CMP |
| logic | `rtl/*.sv` | clock, reset, start, CMP in; controls, trim bits, code, overflow, done out |
| model | `model/bioslope_model.sv` | the logic's controls and the column levels in; CMP out |

The clock, the 5 uA bias reference and the test-inject voltage come from the bench. The
logic runs in the benches through ngspice's d_cosim with Icarus (`benches/cosim/`), and its
200 MHz clock is made inside the logic's bench top.

## Results

The comparator is drawn (`layout/comparator.tcl`, picture in `doc/comparator-layout.png`) and
every channel bench simulates its extracted netlist. Every other block is simulated from its
schematic with estimated wire loads. INL comes from the real-number model (`model/`,
`doc/model.md`), whose parameters come from block simulations at the same corner. The
datasheet is `doc/datasheet.md`.

Figures from `.ci/run` on a clean clone of commit 001da46 (2026-12-24, 39 minutes on 8
cores). The comparator's configuration ended SIGNOFF PASS, with zero DRC errors, LVS matched,
its delay and width met and its layout fault caught. The channel's configuration ended
SIGNOFF OPEN, with every locked row met, every planted fault caught and 40 of 41 rows met.
The one row missed is a row of the project's own, the dark-pixel zero code, and it stands in
`signoff/pending` with its cause.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| Full-scale gain error, trimmed at 27 C | +-1.5 % | -0.59 % | ss_cold, 85 C, 3.15 V | schematic |
| Zero-input code through VTINJ, eight mismatch samples | 29 to 35 | 31 to 34 | every corner | schematic |
| Comparator delay, channel bench | 20 ns | 16.94 ns | ss_cold, 85 C | schematic, comparator extracted |
| Comparator delay, comparator alone | 20 ns | 16.77 ns | ss_cold, 85 C | extracted |
| Wake-up from rest (stretch 1 us) | 2 us | 0 us (the sweep's start at enable) | every corner | schematic |
| Power-down current | 100 nA | 52.6 nA | ff_hot | schematic |
| Active power | 0.6 mW | 0.502 mW | tt | schematic |
| Readout noise, full scale (estimate; stretch 250 uV) | 400 uV | 228 uV | ff_hot | schematic |
| INL referred to the column input | 1.5 LSB | 0.15 LSB | ff_hot (0.10 at ss_cold) | model |
| Model against transistors, zero and full scale | 2 LSB | 1 LSB | tt | model and schematic |
| Whole channel near zero, code minus ideal, tt | +-4 LSB | +0.49 LSB | tt | schematic |
| Whole channel near zero, code minus ideal | +-4 LSB | +0.64 LSB | ff_hot | schematic |
| Logic bench around the model | 0 failures | 0 | | RTL |
| Outputs unknown after reset | 0 | 0 | | RTL |
| Routing and DRC violations after the stock OpenROAD flow | 0 | 0 | | routed logic |
| Worst slack, slow (max RC) / fast (min RC), 5 % derate | 0 ns | 0.318 / 0.104 ns | hold binds at both | routed logic |
| Column load headroom | 0.35 V | 0.467 V | ss_cold | schematic |
| Slope at TS = 0 / 63 against mid-code | -20 % / +19 % | -20.43 % / +19.72 % | tt / ss_cold | schematic |
| Start level at TO = 0 / 31 against mid-code | -12 mV / +12 mV | -12.92 mV / +12.04 mV | ff_hot / ff_hot | schematic |
| Device voltage beyond its supply, converting | 0.1 V | 0.092 V | hv PMOS, ff_hot | schematic, comparator extracted |
| Device voltage beyond its supply, powered down | 0.1 V | 0 V | every corner | schematic |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| Zero-code drift of the nominal die from its 27 C trim, 0 and 85 C, both supply ends | 1 LSB | 0.54 LSB | ss_cold | schematic |
| Comparator kick onto the floating INN store | 0.02 fC | 0.010 fC | ff_hot | extracted |
| Comparator delay drift, 0 to 85 C | 2.5 ns | 1.11 ns | ss_cold | extracted |
| INL with 0.5 LSB of margin | 1.0 LSB | 0.15 LSB | ff_hot | model |
| Model against transistors at unfitted levels (250, 325 mV, 300 mV trim reading) | 2 LSB | 1 LSB | every corner | model and schematic |
| Model fit quality (five figures) | 0.5 % / LSB / ns | 0.14 LSB (pedestal) | tt | model |
| Full-scale pixel conversion, code minus ideal | +-4 LSB | +3.71 LSB | tt | schematic |
| Comparator width | 64 um | 53.9 um | | layout |
| Zero code, the farther of VTINJ and the dark pixel (pending) | 29 to 35 | 38 | ff_hot | schematic |

The planted faults are a column sink drawn 0.4 um long (caught by the headroom row), the ramp
sink's cascode gate tied to its drain (caught by the INL row through the model's block
simulations), the overflow flag taken from the end of the count window (caught by the logic
bench) and a comparator gate wired to the wrong net in the layout (caught by LVS).

The flow's KLayout deck also reports 15 density and coverage markers on the block (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). These rules hold over a whole chip after
its fill, so the `flow` bench prints them as `density_markers` and does not count them as
violations (`doc/flow.md`). The slow corner is timed with max RC and the fast corner with min
RC, the nominal extraction scaled by 1.12 and 0.88.

The comparator's offset is 1.43 mV sigma over 100 dies on the schematic (`make offset` on
commit ca57637, `doc/comparator-offset.md`). The ramp's slope spread is 1.15 % sigma over 30
dies at tt on the schematic (recorded with commit 30c6f75 in `doc/ramp-mismatch.md`, before
C_RAMP moved). Over 30 dies at each of tt, ss_cold and ff_hot (`make mismatch` on 56da37a,
schematic comparator, `doc/mismatch.md`) the zero code through VTINJ read 31 to 34, every die
kept both trim words at least 9 words from either end, and the gain error at 85 C and 3.15 V
lay between -1.07 and +0.10 %. The dark pixel read up to 37 at ff_hot, from the photodiode's
own leakage. The crossings of the corners' ranges are in `doc/crossings.md`. In the CI run of
001da46 the schematic's noise estimate at zero input is 147 to 194 uV over the three corners,
against 174 to 228 uV at full scale, which the row judges. The noise figure is a
`.noise` estimate with the storage capacitors' kT/C added analytically, because ngspice has no
periodic noise analysis and its devices are silent in transient.

A release check (`signoff run ... --release` on both configurations, with nothing pending)
ended SIGNOFF PASS on both for the design before this one (`doc/release.md`). The present
design has rows pending and has not been through a release check.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, xschem, Magic, Netgen, KLayout,
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and Python 3. The
plot scripts also need matplotlib, which `make plots` installs into `build/venv` from PyPI.
`signoff` is the project's sign-off and only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make conversion     # builds netlists and logic, trims at 27 C, then converts a pixel at typical
make test           # the trim and measurement tests, then signoff run on each configuration
make layout         # the comparator's GDS in build/layout/ (Magic with the kit's generators)
make offset         # comparator offset over 100 dies (doc/comparator-offset.md)
make mismatch       # zero and gain benches over 30 dies a corner, outside CI
make crossings      # each block's shortest bench at the crossings of the ranges, outside CI
make linearity      # transistor linearity after trim, tt, ss_cold and ff_hot (doc/linearity.md)
make curves         # comparator delay against a step overdrive at tt, for the datasheet
make plots RUN=...  # the datasheet's curves from a whole signoff run's folder
make table RUN=...  # the datasheet's electrical table from the same folder
python3 -m flow.run # the logic through the stock OpenROAD flow, as the flow bench runs it
```

Both commands do their own set-up in `build/` (netlists from the schematics, the logic's
Icarus image, a Python environment with pytest). `.ci/run` installs any missing system
package, builds everything from a clean tree, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, with sizing reasons beside the devices |
| `spice/` | the channel subcircuit |
| `rtl/` | counter, synchroniser, sequencer and registers |
| `model/` | the channel's real-number model in SystemVerilog |
| `flow/` | the script, settings and constraints that take the logic through the OpenROAD flow |
| `trim/` | the production trim procedure |
| `benches/` | ngspice decks and command benches, one for each specification row; `model/` runs the model's block simulations, `logic/` the Icarus benches, `sweeps/` holds the mismatch, crossings and curves configurations |
| `layout/` | the comparator's Magic Tcl drawing script and its picture script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes and records of the sweeps; `plots/` draws the datasheet's curves |
| `tests/` | tests of the trim procedure and of the benches' measurements; `faults/` holds the planted faults |
