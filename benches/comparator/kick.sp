* comparator alone: charge kicked onto a floating INN store when it decides, kit stores and flop

.include $ROOT/benches/lib/reference.sp
.param tshs=300n tshr=600n trun=700n tlrst={trun+20n} tstop=1100n
.param slope=78.1 pedestal=13.3m rest=1.0

* IBC sink: the bench reference into a kit NMOS mirror
.subckt sink VDDA IBC VSS
xref VDDA ref reference
xm1 ref ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 IBC ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sink

* column, stores and ramp node of one copy, as in the storage and rampgen cells
.subckt front LEVEL RAMPSRC SHS SHR INP INN RAMP VSS
rcol LEVEL col 20k
xccol col VSS cparasitic C=200f
xms col SHS INP VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr col SHR INN VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs INP VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcr INN RAMP cap_cmim w=25.8e-6 l=25.8e-6 m=1
rramp RAMPSRC RAMP 2k
xcramp RAMP VSS cap_cmim w=81.6e-6 l=81.6e-6 m=1
.ends front

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* 3.3 V controls with 1 ns edges through 200 Ohm
vshs shs_in 0 pwl(0 {vdd} {tshs} {vdd} {tshs+1n} 0)
vshr shr_in 0 pwl(0 {vdd} {tshr} {vdd} {tshr+1n} 0)
veq eq_in 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0)
vlrst lrst_in 0 pwl(0 {vdd} {tlrst} {vdd} {tlrst+1n} 0)
rshs shs_in shs 200
rshr shr_in shr 200
req eq_in eq 200
rlrst lrst_in lrst 200

* ramp: held at rest, the 20 T pedestal from SHR open, then falling at the nominal slope
vramp rampsrc 0 pwl(0 {rest} {tshr} {rest} {trun} {rest+pedestal} {tstop} {rest+pedestal-slope*1e3*(tstop-trun)})

* both ends of the column range
vlevel_lo level_lo 0 {vlow}
xfront_lo level_lo rampsrc shs shr inp_lo inn_lo ramp_lo 0 front
xbias_lo vdda ibc_lo 0 sink
xdut_lo vdda vddl inp_lo inn_lo ibc_lo eq lrst 0 out_lo 0 comparator
xflop_lo q_lo qn_lo 0 out_lo vddl vddl 0 sg13g2_dfrbp_1

vlevel_hi level_hi 0 {vhigh}
xfront_hi level_hi rampsrc shs shr inp_hi inn_hi ramp_hi 0 front
xbias_hi vdda ibc_hi 0 sink
xdut_hi vdda vddl inp_hi inn_hi ibc_hi eq lrst 0 out_hi 0 comparator
xflop_hi q_hi qn_hi 0 out_hi vddl vddl 0 sg13g2_dfrbp_1

* The store's voltage moves by nanovolts, so the solver's tolerances are tightened here and
* the written voltage is taken from its value at EQ falling, in double precision.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18
.save v(inn_lo) v(ramp_lo) v(out_lo) v(inn_hi) v(ramp_hi) v(out_hi)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1100n
let raw_lo = v(inn_lo) - v(ramp_lo)
let raw_hi = v(inn_hi) - v(ramp_hi)
meas tran base_lo find raw_lo at=700n
meas tran base_hi find raw_hi at=700n
let store_lo = raw_lo - base_lo
let store_hi = raw_hi - base_hi
let out_lo = v(out_lo)
let out_hi = v(out_hi)
wrdata kick.dat store_lo out_lo store_hi out_hi
.endc
