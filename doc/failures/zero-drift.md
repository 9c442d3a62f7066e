# Zero code drifting 2 LSB from its 27 C trim at ff_hot

**Seen in:** `signoff sim signoff/bioslope.toml zero --corner ff_hot --samples 0` on 5e105df,
schematic channel with the extracted comparator: the nominal die trimmed at 27 C and 3.3 V
read code 29 (crossing 29.49 clock periods) at 85 C and 3.45 V, about 2 LSB below its trim.

**Cause:** two terms, both in the ramp and the stores, neither in the comparator.

- The pedestal units (1 um by 12.4 um, fixed part 1 um by 65 um) mirrored MPT's 3 um by
  7.5 um diode. Their share of the sink current falls 1.6 % from 27 to 85 C at ff, found in a DC
  run of bias and rampgen alone (0.1057 to 0.1040 of I_RAMP). On a pedestal of about 34 LSB
  that is -0.55 LSB.
- The stores' switches (1 um by 0.6 um) inject charge that does not cancel between INP and
  INN. SHS opens with C_R still on the column, while SHR opens 1 T after RRST, with RAMP
  floating, and together with the start of STEP. The part left over grows with the switches'
  gate swing, which is VDDA. With the pedestal fixed, a zero conversion at ff and 0 C crossed
  1.43 clock periods earlier at 3.45 V than at 3.15 V, and the difference of INN and INP before
  STEP moved by -0.42 mV of it. The ff_hot corner runs at 3.45 V, 0.15 V above the trim, which
  gives the remaining -0.7 LSB.

The comparator's share was measured in the drift bench as the time from INN crossing INP to
CMP rising, against its value at 27 C and 3.3 V. At ff it moves by -0.07 to +0.08 LSB over the
four conditions, so its offset and delay drift are not the cause.

**Fix:** every pedestal current now comes from MPT's own 3 um by 7.5 um unit. One step is a
stack of five units in series (about 0.101 of I_RAMP, holding its share within 0.1 % from 0 to
85 C in the same DC run), TO0 to TO2 are 1, 2 and 4 stacks, TO3 is 3 stacks and a single unit
(4.94 steps) and TO4 one stack and three units. An off bit steers its stack to VSS instead of
floating, because a floating stack slowed every transient by half (zero deck 45 s against 30 s
at ff_hot). The fixed part is gone, since the trim removes any constant pedestal. The store
switches are 0.5 um wide, which halves their charge: at ff and 0 C the zero conversions then
differ by 0.71 clock periods between the supply ends, against 1.43 at 1 um.

`signoff sim signoff/bioslope.toml drift --corner CORNER --samples 0` on the final cells
(schematic channel with the extracted comparator) then gave these drifts from the 27 C trim at
3.3 V, in LSB from the crossing times:

| Corner | 0 C, 3.15 V | 0 C, 3.45 V | 85 C, 3.15 V | 85 C, 3.45 V | Comparator's share |
|---|---|---|---|---|---|
| tt | +0.23 | -0.44 | +0.57 | -0.14 | -0.09 to +0.15 |
| ss_cold | +0.24 | -0.46 | +0.71 | -0.04 | -0.11 to +0.20 |
| ff_hot | +0.28 | -0.46 | +0.46 | -0.30 | -0.07 to +0.08 |

What is left is mostly the switches' supply term (about -0.7 LSB from 3.15 to 3.45 V) and, at
85 C, up to 0.2 LSB of comparator delay drift at ss_cold.
