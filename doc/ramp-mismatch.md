# Slope spread over mismatch

The ramp's slope at a fixed trim word follows the chain of current ratios from the bias cell's
5 uA reference to the sink on RAMP. There are five of them: MN0 to MN1 and MP0 to MP1 in the
bias cell (IBR = 2 uA), and in the ramp generator the input diode MNB to the trimmed bank (I_T,
3.9 uA at mid-code), the PMOS reference MPT to MPS, and the sink input MNS to the sink MSK
(I_RAMP = 0.78 uA). Each runs near gm/I = 7 /V (8 /V in the bias cell's NMOS mirror). From the
kit's mismatch parameters (7 mV um for the hv NMOS threshold, 4.5 mV um for the PMOS, 3 nm of
width a device) the ratios come to about 0.56, 0.50, 0.50 + 0.42 (width), 0.39 and 0.62 %
sigma, so about 1.2 % for the slope. The fixed part and the three upper trim bits are whole
DAC units (1 um by 15 um at 0.2 uA), so a bit's weight stays within a few hundredths of a step.

## Runs

Each die is a separate run of the ramp bench's deck on the schematic at tt, 27 C and nominal
supplies, with the corner's header turned to the kit's mismatch libraries (`mos_tt_mismatch`,
`res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`) and its own seed, as signoff writes
a sample's header. One ngspice session steps TS = 32, 0 and 63, picks the trim word from those
three slopes, converts at that word, and repeats TS = 32; a die whose repeated slope moves by
more than 0.01 % fails, which shows that the steps ran on one die. The runs were made from the
tt folder of `signoff sim signoff/bioslope.toml ramp --corner tt -j 1 --out build/sim-r5tt`:

```
cd build/sim-r5tt/spec/ramp/tt && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
export SIGNOFF_DIR=$PWD SIGNOFF_HEADER=$PWD/header.spice SIGNOFF_NETLIST=$PWD/cells.spice PDK=ihp-sg13g2
cd ../../../../.. && python3 -m benches.ramp --dies 15 50001    # and --dies 15 50016
```

## Results

Over the 30 dies the slope at TS = 32 is 78.07 uV/ns with a sigma of 0.90 uV/ns
(1.15 %). The trim words run from 29 to 37 (sigma 1.74 words), and after trim the
slope lies between 77.94 and 78.43 uV/ns against the 78.13 uV/ns target, within 0.4 % on
every die (a trim step is 0.64 %). The CI run of the earlier design gave TS = 22 to 44 at tt over
eight dies of the whole channel (sigma about 7 words).

With the corners' own shift (the nominal dies trim to 47 at ss_cold and 16 at ff_hot), a
spread of 1.7 words leaves about 9 sigma to either end of the 6-bit range.

| seed | slope at TS = 32 (uV/ns) | TS | slope after trim (uV/ns) |
|---|---|---|---|
| 50001 | 77.51 | 33 | 78.00 |
| 50002 | 76.68 | 35 | 78.19 |
| 50003 | 79.26 | 30 | 78.26 |
| 50004 | 78.35 | 32 | 78.35 |
| 50005 | 78.26 | 32 | 78.26 |
| 50006 | 78.22 | 32 | 78.22 |
| 50007 | 76.96 | 34 | 77.95 |
| 50008 | 78.09 | 32 | 78.09 |
| 50009 | 79.16 | 30 | 78.27 |
| 50010 | 77.80 | 33 | 78.30 |
| 50011 | 77.22 | 34 | 78.21 |
| 50012 | 79.67 | 29 | 78.00 |
| 50013 | 76.99 | 34 | 77.97 |
| 50014 | 78.46 | 31 | 78.14 |
| 50015 | 77.77 | 33 | 78.29 |
| 50016 | 78.82 | 30 | 78.13 |
| 50017 | 79.18 | 30 | 77.95 |
| 50018 | 75.50 | 37 | 78.01 |
| 50019 | 78.68 | 31 | 78.08 |
| 50020 | 78.71 | 31 | 78.13 |
| 50021 | 77.59 | 33 | 78.08 |
| 50022 | 77.50 | 33 | 77.99 |
| 50023 | 77.80 | 33 | 78.30 |
| 50024 | 78.77 | 31 | 78.19 |
| 50025 | 77.67 | 33 | 78.19 |
| 50026 | 78.67 | 31 | 78.14 |
| 50027 | 77.53 | 33 | 78.05 |
| 50028 | 77.92 | 33 | 78.43 |
| 50029 | 79.18 | 30 | 77.94 |
| 50030 | 78.21 | 32 | 78.21 |

Not run: dies at ss_cold and ff_hot, and the start trim and gain error after trim over
mismatch, which need the whole channel with its comparator.
