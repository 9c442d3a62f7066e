* comp_delay: comparator delay at both ends of the column range, driven by rampgen through storage

.include $ROOT/benches/lib/reference.sp

* With the extracted comparator the first operating-point iteration can hit a singular
* matrix at a node between two rppd segments, so the operating point starts from gmin stepping.
.option noopiter
.param tshs=300n trrst=600n tshr=605n trun=705n tlrst={trun+20n} tend=1100n tstop=1200n

* conversion controls at 1.2 V with 0.2 ns edges
vshs shs_in 0 pwl(0 {vddl} {tshs} {vddl} {tshs+0.2n} 0)
vrrst rrst_in 0 pwl(0 {vddl} {trrst} {vddl} {trrst+0.2n} 0)
vshr shr_in 0 pwl(0 {vddl} {tshr} {vddl} {tshr+0.2n} 0)
vstep step_in 0 pwl(0 0 {tshr} 0 {tshr+0.2n} {vddl} {trun} {vddl} {trun+0.2n} 0)
vrun run_in 0 pwl(0 0 {trun} 0 {trun+0.2n} {vddl} {tend} {vddl} {tend+0.2n} 0)
veq eq_in 0 pwl(0 {vddl} {trun} {vddl} {trun+0.2n} 0 {tend} 0 {tend+0.2n} {vddl})
vlrst lrst_in 0 pwl(0 {vddl} {tlrst} {vddl} {tlrst+0.2n} 0 {tend} 0 {tend+0.2n} {vddl})

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one channel front end: bias, rampgen at TS = 32 and TO = 16, storage, comparator and flop
.subckt front VDDA VDDL VCMP LEVEL SHS_IN RRST_IN SHR_IN STEP_IN RUN_IN EQ_IN LRST_IN INP INN OUT VSS
xref VDDA ibias reference
xbias VDDA ibias lo vbn vbc ibr ibc VSS bias
xramp VDDA ibr rrst step run lo hi lo lo lo lo lo hi lo lo lo lo ramp VSS rampgen
rcol LEVEL col 20k
xccol col VSS cparasitic C=200f
xstore col shs shr ramp INP INN VSS storage
xdut VCMP VDDL INP INN ibc eq lrst lo OUT VSS comparator
xflop q qn VSS OUT VDDL VDDL VSS sg13g2_dfrbp_1
rshs SHS_IN ashs 200
xlsshs VDDA VDDL ashs shs VSS lsup
rrrst RRST_IN arrst 200
xlsrrst VDDA VDDL arrst rrst VSS lsup
rshr SHR_IN ashr 200
xlsshr VDDA VDDL ashr shr VSS lsup
rstep STEP_IN astep 200
xlsstep VDDA VDDL astep step VSS lsup
rrun RUN_IN arun 200
xlsrun VDDA VDDL arun run VSS lsup
req EQ_IN aeq 200
xlseq VDDA VDDL aeq eq VSS lsup
rlrst LRST_IN alrst 200
xlslrst VDDA VDDL alrst lrst VSS lsup
rhi VDDL ahi 200
xlshi VDDA VDDL ahi hi VSS lsup
rlo VSS alo 200
xlslo VDDA VDDL alo lo VSS lsup
.ends front

* low and high ends of the input range, the comparator on its own VDDA source
vlevel_lo level_lo 0 {vlow}
vcmp_lo vdda vcmp_lo 0
xfront_lo vdda vddl vcmp_lo level_lo shs_in rrst_in shr_in step_in run_in eq_in lrst_in inp_lo inn_lo out_lo 0 front
vlevel_hi level_hi 0 {vhigh}
vcmp_hi vdda vcmp_hi 0
xfront_hi vdda vddl vcmp_hi level_hi shs_in rrst_in shr_in step_in run_in eq_in lrst_in inp_hi inn_hi out_hi 0 front

* probes: input difference, preamp output and input-pair V_SD
ein_lo vin_lo 0 inn_lo inp_lo 1
eout_lo vout_lo 0 xfront_lo.xdut.out2p xfront_lo.xdut.out2n 1
esd_lo vsd_lo 0 xfront_lo.xdut.tail1 xfront_lo.xdut.out1n 1
ein_hi vin_hi 0 inn_hi inp_hi 1
eout_hi vout_hi 0 xfront_hi.xdut.out2p xfront_hi.xdut.out2n 1
esd_hi vsd_hi 0 xfront_hi.xdut.tail1 xfront_hi.xdut.out1n 1

.save v(vin_lo) v(vout_lo) v(vsd_lo) v(out_lo) i(vcmp_lo)
.save v(vin_hi) v(vout_hi) v(vsd_hi) v(out_hi) i(vcmp_hi)
* A 0.5 ns step cap gave delays within 0.02 ns of a 0.1 ns cap at tt, in a quarter of the time.
.tran 0.5n {tstop}

* delay from INN crossing INP to OUT at half VDDL
.meas tran delay_lo trig v(vin_lo) val=0 td={trun} fall=1 targ v(out_lo) val={vddl/2} td={trun} rise=1
.meas tran delay_hi trig v(vin_hi) val=0 td={trun} fall=1 targ v(out_hi) val={vddl/2} td={trun} rise=1
.meas tran delay_lo_ns param='delay_lo*1e9'
.meas tran delay_hi_ns param='delay_hi*1e9'
.meas tran delay_ns param='max(delay_lo_ns, delay_hi_ns)'

* preamp gain from the ramp, between 2 mV either side of the crossing
.meas tran vout_before_lo find v(vout_lo) when v(vin_lo)=2m td={trun} fall=1
.meas tran vout_after_lo find v(vout_lo) when v(vin_lo)=-2m td={trun} fall=1
.meas tran vout_before_hi find v(vout_hi) when v(vin_hi)=2m td={trun} fall=1
.meas tran vout_after_hi find v(vout_hi) when v(vin_hi)=-2m td={trun} fall=1
.meas tran gain_preamp param='min(vout_after_lo-vout_before_lo, vout_after_hi-vout_before_hi)/4m'

* input pair V_SD at the crossing
.meas tran vsd_pair_lo_v find v(vsd_lo) when v(vin_lo)=0 td={trun} fall=1
.meas tran vsd_pair_hi_v find v(vsd_hi) when v(vin_hi)=0 td={trun} fall=1

* comparator supply current while the ramp runs, before the crossing
.meas tran idd_lo avg i(vcmp_lo) from={trun+40n} to={trun+80n}
.meas tran idd_hi avg i(vcmp_hi) from={trun+40n} to={trun+80n}
.meas tran idd_ua param='1e6*max(idd_lo, idd_hi)'
