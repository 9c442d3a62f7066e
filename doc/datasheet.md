# bioslope: 10-bit single-slope column readout channel, IHP SG13G2

bioslope converts one column of a 3T-pixel x-ray line sensor (scintillator-coupled, for
step-and-shoot mammography) to an 11-bit code. The pixel's signal and reset levels are held on
two 1 pF MIM capacitors, and the ramp drives the bottom plate of the reset capacitor, so the
comparator sees their difference and the correlated double sampling is done in the analog
domain. A 200 MHz counter measures the time until the ramp has covered that difference. A
6-bit slope trim (TS) and a 5-bit start trim (TO) are set once per die on the production
tester, which sets gain and offset without a flat-field correction.

Full scale is 400 mV at the pixel output, so 1 LSB is 0.39 mV. Zero input reads code 32 and
full scale code 1056. The analog supply VDDA is 3.15 to 3.45 V and the logic supply VDDL
1.08 to 1.32 V, over 0 to 85 C. Between exposure steps the channel powers down to a few nA.

```
 VDDA 3.3 V                                                 VDDL 1.2 V
  pixel3t ──COL──┬──────────── storage ──INP──┐
  (RST SEL PD)   │  colload    SHS  C_S 1p    ├─ comparator ── CMP ──── logic
                 │  (sink +    SHR  C_R 1p    │  2 preamp stages,         synchroniser,
  VTINJ ─TINJ────┘   inject)   RAMP─┴─INN─────┘  EQ, latch, LS            11-bit counter,
                               rampgen: sink I_RAMP (TS), pedestal (TO)    sequencer, registers
  IBIAS ── bias ── VBN VBC (colload), IBR (rampgen), IBC (comparator); opened in power-down
  control: logic (1.2 V) ── lsup x22 ── 3.3 V gates of every switch and trim bit
```

## Ports

The analog channel (`spice/channel.spice`, subcircuit `channel`):

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.15 to 3.45 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply, comparator output stage, level-shifter inputs |
| VSS | supply | 0 V | ground |
| IBIAS | in | 5 uA into the pin | bias reference, sourced from VDDA by the system |
| VTINJ | in | 1.1 to 1.4 V | test-inject level, used on the tester only |
| PD | analog | | photodiode node of the pixel |
| pdown sel rst shs shr tinj rrst step run lrst eq | in | VDDL | controls from the logic |
| ts5..ts0, to4..to0 | in | VDDL | trim words from the logic's registers |
| CMP | out | VDDL | comparator output, high once the ramp has crossed |

The logic (`rtl/bioslope_logic.sv`, synthesisable SystemVerilog, one clock domain):

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 200 MHz conversion clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | one-cycle pulse that starts a conversion when idle and powered up |
| cmp | in | 1 | CMP from the channel, through a two-flop synchroniser |
| cfg_we, cfg_addr, cfg_wdata | in | 1, 2, 11 | register write port |
| pd sel rst shs shr tinj rrst step run lrst eq | out | 1 each | channel controls |
| ts, to | out | 6, 5 | trim words |
| code | out | 11 | conversion result, valid when done rises |
| ovf | out | 1 | no crossing within the run |
| done | out | 1 | conversion finished |

## Registers

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | TS | 5:0 | 32 | slope trim, I_RAMP = I_u (124 + TS) |
| 1 | TO | 4:0 | 16 | start trim, about 0.86 mV a step after slope trim (ramp bench at tt, schematic, CI run of 001da46) |
| 2 | RL | 10:0 | 1088 | run length in clock periods |
| 3 | MODE | 1:0 | pd = 1, inject = 0 | bit 1 powers the analog channel down, bit 0 selects test inject |

The channel comes out of reset powered down. Write MODE with bit 1 low to enable it.

## Timing

One conversion takes 620 T plus the run length, with T = 5 ns (8.5 us at RL = 1088):

| Phase | Length | What happens |
|---|---|---|
| SEL | 200 T | the column settles to the pixel's signal level |
| SHS | 150 T | both stores follow the column (SHS and SHR closed, RAMP held by RRST), first stage equalized |
| RST | 100 T | soft reset of the photodiode |
| SHR | 150 T | C_R follows the column to the reset level; RRST opens 1 T before SHR opens |
| STEP | 20 T | the pedestal charge packet from the trimmed reference |
| RUN | RL | RAMP falls at about 78 uV/ns and the counter runs; the latch is held in reset for the first 4 T |
| drain | 2 T | the last CMP edge passes the synchroniser, then done rises |

SEL rises on the clock edge that samples start high. Code N means that CMP rose in
period N after the edge that raised RUN, so the synchroniser's latency does not enter the
code. With no crossing the code is RL - 1 (1087) and ovf is set. Setting pd in any phase
drops the conversion at once, and the next start converts from power-down.

A conversion may start as soon as pd is cleared, from rest or after a short power-down (wakeup
bench at every corner, CI run of 9078071, schematic; the sweep starts at enable, so 0 us is a
bound, not a measured settling time).
Through the test-inject path the first conversion reads like every other, so none has to be
discarded. Through the pixel this fails. The pixel is reset only inside a conversion, so the
first conversion after power-up, or after a power-down long enough to discharge the
photodiode, reads the photodiode's discharged level and overflows, and after a shorter
power-down the first line carries the dark charge of the whole pause. A dark pixel then reads
high for several lines while the soft reset brings its reset level back up, so those lines are
discarded.

## Trim procedure

Trim is done once per die at 27 C with nominal supplies, through the test-inject path.

1. Write MODE with inject = 1, TS = 32 and TO = 24. The pixel is deselected and the column
   follows VTINJ.
2. Hold VTINJ at 1.4 V for both samples and convert. This is the zero-input code.
3. Hold VTINJ at 1.1 V while the signal is sampled and return it to 1.4 V during RST, before
   the reset sample (dV = 300 mV), and convert.
4. `python3 -m trim CODE0 CODE300` returns TS and TO in one pass. Write both and clear
   inject.

The procedure (`trim/procedure.py`) uses the slope's unit ratio, the counts for 300 mV going as
1 / (124 + TS), and then places the zero code at 32 with the pedestal's 2.1 codes a TO step.
A die whose words fall outside 0 to 63 or 0 to 31 is rejected with the reason.

## Electrical characteristics

Least, typical and greatest figure over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.15 V,
0 C, wcs passives) and ff_hot (ff, 3.45 V, 85 C, bcs passives), after trim at 27 C, from the
CI run of commit 001da46 (2026-12-24). The channel is simulated from its schematics with
estimated wire loads and with the comparator's extracted layout. Rows marked model come from
the real-number model with parameters from block simulations at the same corner. Typ is
blank where the row has no plain tt run (the gain row runs at the supply and temperature
ends, the zero row on mismatch dies). The table is written by `make table` from that run's
folder, except the comparator-alone row, which is taken from the same run's comparator
configuration. The wake-up figure is the shortest delay tried, which is the enable itself.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Full-scale gain error after trim | VDDA 3.15 and 3.45 V, 0 and 85 C | -0.5859 |  | 0.4883 | % |
| Zero-input code after trim | eight dies a corner | 31 |  | 34 | LSB |
| Whole-channel code error, pixel to code | near zero input | 0.4883 | 0.4883 | 0.6394 | LSB |
| INL, referred to the column input | model | 0.1034 | 0.1034 | 0.1525 | LSB |
| Model against transistors, zero and full scale | model and schematic | 1 | 1 | 2 | LSB |
| Comparator delay at the nominal slope | 0 and 85 C | 14.26 |  | 16.94 | ns |
| Comparator delay at the nominal slope, comparator alone | 0 and 85 C, extracted | 14.39 |  | 16.77 | ns |
| Readout noise, full-scale input | .noise estimate | 174.2 | 193.1 | 227.6 | uV rms |
| Readout noise, zero input | .noise estimate | 147.3 | 162.7 | 194.2 | uV rms |
| Wake-up, enable to a conversion within 2 LSB | from rest | 0 | 0 | 0 | us |
| Active power, analog domain | converting | 0.4804 | 0.5019 | 0.5241 | mW |
| Power-down current, analog domain | bench reference counted | 10.28 | 32.14 | 52.61 | nA |
| Column load headroom | full-scale column | 0.4674 | 0.6955 | 0.9431 | V |
| Ramp slope at INN after trim | trimmed at 27 C | 77.97 | 78.33 | 78.33 | uV/ns |
| Slope trim, TS = 0 against mid-code |  | -20.44 | -20.43 | -20.43 | % |
| Slope trim, TS = 63 against mid-code |  | 19.72 | 19.79 | 19.97 | % |
| Start trim, TO = 0 against mid-code |  | -13.03 | -13.01 | -12.92 | mV |
| Start trim, TO = 31 against mid-code |  | 12.04 | 12.08 | 12.08 | mV |
| Largest hv terminal voltage, converting | V_GS or V_DS, magnitude | 3.23 | 3.39 | 3.542 | V |
| Largest lv terminal voltage, converting | V_GS or V_DS, magnitude | 1.133 | 1.249 | 1.36 | V |

The noise figures are `.noise` estimates with the storage capacitors' kT/C added, because
ngspice has no periodic noise analysis. They exclude the pixel's own reset kT/C. At full
scale the ramp's 1/f noise is integrated over the whole run, which is why the full-scale
figure is above the zero-input one.

Mismatch beyond the CI run's eight dies a corner is recorded in `doc/mismatch.md`, from
`make mismatch` on commit 56da37a with the schematic comparator (the split tail, before M19
was widened). Over 30 dies at each of tt, ss_cold and ff_hot every zero code through VTINJ
lay between 31 and 34, and every die kept both trim words at least 9 words from either end of
their ranges. The dark pixel read up to 37 at ff_hot, from the photodiode's own leakage at
85 C. At 85 C and 3.15 V the gain error of the same dies lay between -1.07 % (ff_hot) and
+0.10 %. The comparator's offset is 1.43 mV sigma over 100 dies (`make offset` on ca57637,
schematic) and the ramp's slope spread 1.15 % sigma over 30 dies at tt (recorded with 30c6f75,
before C_RAMP moved).

## What the system must hold

| Quantity | Requirement | Why |
|---|---|---|
| IBIAS | 5 uA. Its offset from the tester's reference and its drift from 27 C to 85 C together lower the gain by at most 0.43 % (74 ppm/K if it is all drift) | the ramp slope, and so the gain, scales with IBIAS, and the benches use a reference that is flat in temperature. Over 30 dies a corner at 85 C and 3.15 V the worst die read -1.07 % (ff_hot, `make mismatch` on 56da37a, schematic), which leaves 0.43 % of the +-1.5 % row to the system's reference. A drift that raises the gain has 1.40 % of room, above the highest die's +0.10 %. The zero code does not depend on IBIAS, because the pedestal is a charge packet from the same current. |
| Clock | 200 MHz, equal to the tester's clock within the same leftover gain budget | codes count periods, so a clock 0.1 % fast reads 0.1 % more gain. The pedestal lasts 20 T, so the zero code does not move with the clock. |
| VTINJ | on the tester, 1.4 V and a 300 mV step accurate to about 0.3 mV | the slope trim takes the 300 mV step as its reference, so a 0.1 % step error becomes a 0.1 % gain error. In the system VTINJ can be held at 1.4 V, because its switch stays off. |
| Supplies | VDDA 3.15 to 3.45 V, VDDL 1.08 to 1.32 V, VDDA up before the logic drives the controls | the level shifters draw their 3.3 V levels from VDDA |

The hv devices are the kit's 3.3 V thick-oxide MOS. With VDDA at 3.45 V the largest
terminal voltage of any hv device while converting is 3.54 V (ff_hot, CI run of 001da46, schematic with the extracted comparator), 0.09 V beyond the
supply, and at no corner does a device see more than 0.1 V beyond its own supply, converting
or powered down (the project's device-voltage rows). The
kit's process specification gives the hv devices' rating. That document could not be read by
the tools on this machine, so its absolute limit is not quoted here.

## Typical curves

Each plot is made by `make plots` from the run named in its title (`doc/plots/`).

![Transfer and INL at tt](model-inl-tt.png)

![Ramp slope against TS](datasheet-slope.png)

![Pedestal against TO](datasheet-pedestal.png)

![Wake-up](datasheet-wakeup.png)

![Comparator delay against overdrive](datasheet-overdrive.png)

The comparator (layout/comparator.tcl, Magic with the kit's device generators) has a
common-centroid input pair with dummies, interleaved rppd loads and guard rings:

![Comparator layout](comparator-layout.png)
