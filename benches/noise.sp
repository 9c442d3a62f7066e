noise: readout noise referred to the pixel output (COL), .noise estimate plus the stores' kT/C (schematic)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of this clocked channel is an estimate. Each block gets its own .noise in the static
* state of the phase that matters to it, and the kT/C of C_S and C_R is added analytically.
.include benches/lib/photodiode.sp
.include benches/lib/reference.sp
.param vddl=1.2
.param vstore=1.2

* The sparse solver is forced because KLU breaks .noise.
.option sparse

* supplies and static control levels
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vhigh high 0 {vdd}

* bias, shared by all three paths as in the channel
xref vdda ibias reference
rpdown pdown 0 1k
xbias vdda ibias pdown vbn vbc ibr ibc 0 bias

* column path: row selected, reset off, SHS closed
* RST pulses once in the transient that finds the reset level; it is low at the operating point.
vrst rst_in 0 pwl(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
rrst rst_in rst 1k
rsel high sel 1k
rshs high shs 1k
rshr shr 0 1k
rtinj tinj 0 1k
xpd pd 0 photodiode iphoto=0
xpix vdda rst sel pd col 0 pixel3t
xload vdda col 0 tinj vbn vbc 0 colload
xstore col shs shr 0 inp inn 0 storage
cinp inp 0 20f
cinn inn 0 20f
rinn_hold level inn 1t noisy=0

* The photodiode is held at its reset level through a noiseless resistor, so the pixel's own
* reset kT/C stays out. It is 1 GOhm for the transient's soft reset and 1 MOhm for .noise.
vpd pd_level 0 dc 1.6 ac 1
rpd pd_level pd 1g noisy=0

* comparator: stores floating near 1.2 V, switches, EQ and LRST off
* An open switch can't hold a store in DC (junction leakage pulls it to ground), so a noiseless
* 1 TOhm from each level stands in for the held charge. Its corner of 0.16 Hz is below the band.
vlevel level 0 {vstore}
rlevel level cmp_col 20k
rshs_off shs_off 0 1k
rshr_off shr_off 0 1k
xhold cmp_col shs_off shr_off ramp cmp_inp cmp_inn 0 storage
vinp inp_level 0 dc {vstore} ac 1
vinn inn_level 0 dc {vstore}
rinp inp_level cmp_inp 1t noisy=0
rinn inn_level cmp_inn 1t noisy=0
req eq 0 1k
rlrst lrst 0 1k
xcmp vdda vddl cmp_inp cmp_inn ibc eq lrst 0 cmp_out 0 comparator
xflop q qn 0 cmp_out vddl vddl 0 sg13g2_dfrbp_1

* ramp sink during RUN: TS = 32, TO = 16, STEP and RRST off
* RUN drops for the transient, which reads the rest level V_A; it is high at the operating point.
vrun run_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrun run_in run 1k
rstep step 0 1k
rrrst rrst 0 1k
rts5 high ts5 1k
rts4 ts4 0 1k
rts3 ts3 0 1k
rts2 ts2 0 1k
rts1 ts1 0 1k
rts0 ts0 0 1k
rto4 high to4 1k
rto3 to3 0 1k
rto2 to2 0 1k
rto1 to1 0 1k
rto0 to0 0 1k
xramp vdda ibr rrst step run 0 ts5 ts4 ts3 ts2 ts1 ts0 to4 to3 to2 to1 to0 ramp 0 rampgen

* RAMP held at its mid-run level; the sink current becomes a voltage for .noise
vmid ramp_level 0 dc 1 ac 1
vsense ramp ramp_level 0
hsense sink_noise 0 vsense 1

.control
* reset level and ramp rest level
* The saves are dropped after the transient, because .noise and .tf write nothing under a save list.
save v(pd) v(xramp.va)
tran 1n 700n
let last = length(time) - 1
let pd_reset = v(pd)[last]
let va_rest = v(xramp.va)[last]
delete all
alter vpd dc = pd_reset
* With 1 GOhm the junction's shot noise would pile up on PD for far longer than a conversion.
alter rpd = 1meg
* mid-scale of the run sits about 200 mV under V_A
let ramp_mid = va_rest - 0.2
alter vmid dc = ramp_mid

* column path, one sample
* Taken on the store, where the column's band is the one that is sampled. The switch's own
* noise on C_S integrates to kT/C_S, which is added analytically below, so it is taken out here.
noise v(inp) vpd dec 20 1 10G
let vn_store_uv = onoise_total * 1e6
let vn_switch_uv = sqrt(1.380649e-23 * ($temp + 273.15) / 1p) * 1e6
let vn_col_uv = sqrt(vn_store_uv^2 - vn_switch_uv^2)
set vn_col = $&vn_col_uv
print vn_store_uv vn_col_uv

* preamp nulled: move INN by the output offset over the gain
op
let offset_out = v(xcmp.out2p) - v(xcmp.out2n)
set offset = $&offset_out
tf v(xcmp.out2p, xcmp.out2n) vinp
let inn_null = @vinn[dc] + ($offset) / transfer_function
alter vinn dc = inn_null
tf v(xcmp.out2p, xcmp.out2n) vinp
let gain_cmp = transfer_function
set gain = $&gain_cmp
print gain_cmp

* comparator, referred to INP
noise v(xcmp.out2p, xcmp.out2n) vinp dec 20 1 10G
let vn_cmp_uv = onoise_total / $gain * 1e6
set vn_cmp = $&vn_cmp_uv
print vn_cmp_uv

* ramp node capacitance and its share on INN
* C is what the hold source sees at 10 kHz: C_RAMP, its wiring and junctions, and C_R in
* series with INN's load (the comparator input, switch and wiring).
ac lin 1 10k 10k
let c_ramp = abs(imag(i(vsense))) / (2 * pi * 10k)
let ramp_to_inn = abs(v(cmp_inn))
set c_node = $&c_ramp
set share = $&ramp_to_inn
let c_ramp_pf = c_ramp * 1e12
* from the schematic
print c_ramp_pf

* ramp: the sink current integrated on C over a full-scale run of 1056 T
* Dense log points keep sin(pi f t) resolved well past 1/t, where little is left.
noise v(sink_noise) vmid dec 200 1 1G
setplot previous
let run_time = 1056 * 5n
let omega = pi * frequency
let transfer = sin(omega * run_time) / (omega * $c_node)
let density = onoise_spectrum * onoise_spectrum * transfer * transfer
let power = integ(density)
let vn_ramp_uv = sqrt(vecmax(power)) * $share * 1e6
set vn_ramp = $&vn_ramp_uv
print vn_ramp_uv

* the same at zero input, where the ramp crosses after the 32 T of its pedestal
let transfer_zero = sin(omega * 32 * 5n) / (omega * $c_node)
let power_zero = integ(onoise_spectrum * onoise_spectrum * transfer_zero * transfer_zero)
let vn_ramp_zero_uv = sqrt(vecmax(power_zero)) * $share * 1e6
set vn_ramp_zero = $&vn_ramp_zero_uv
print vn_ramp_zero_uv

* kT/C of C_S and C_R, at the run's temperature
let vn_ktc_uv = sqrt(2 * 1.380649e-23 * ($temp + 273.15) / 1p) * 1e6
set vn_ktc = $&vn_ktc_uv
print vn_ktc_uv

* total: the column path is sampled twice (signal and reset)
let vn_uv = sqrt(2 * ($vn_col)^2 + ($vn_cmp)^2 + ($vn_ramp)^2 + ($vn_ktc)^2)
print vn_uv
let vn_zero_uv = sqrt(2 * ($vn_col)^2 + ($vn_cmp)^2 + ($vn_ramp_zero)^2 + ($vn_ktc)^2)
print vn_zero_uv
.endc
.end
