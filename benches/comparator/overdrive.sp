* comparator alone: delay against a step overdrive, kit stores, switches and flop

.include $ROOT/benches/lib/reference.sp
.param tshs=300n tshr=600n trun=700n tlrst={trun+20n} tstop=900n
.param start=2m rest=1.0 edge=1n

* IBC sink: the bench reference into a kit NMOS mirror
.subckt sink VDDA IBC VSS
xref VDDA ref reference
xm1 ref ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 IBC ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sink

* column, stores and ramp node, as in the storage and rampgen cells
rcol level col 20k
xccol col 0 cparasitic C=200f
xms col shs inp 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr col shr inn 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs inp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcr inn ramp cap_cmim w=25.8e-6 l=25.8e-6 m=1
rramp rampsrc ramp 2k
xcramp ramp 0 cap_cmim w=81.6e-6 l=81.6e-6 m=1

* supplies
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

* ramp node: INN moves 2 mV above INP from SHR open, which the preamp carries without
* saturating (gain about 40), then one step leaves INN the overdrive below INP once the
* latch is free
vramp rampsrc 0 pwl(0 {rest} {tshr} {rest} {trun} {rest+start} {tlrst+20n} {rest+start} {tlrst+20n+edge} {rest-overdrive})

vlevel level 0 {vlevel}
xbias vdda ibc 0 sink
xdut vdda vddl inp inn ibc eq lrst 0 out 0 comparator
xflop q qn 0 out vddl vddl 0 sg13g2_dfrbp_1

* input difference
ein vin 0 inn inp 1
eout vout 0 xdut.out2p xdut.out2n 1
.save v(vin) v(vout) v(out)
.tran 0.2n {tstop}

* delay from INN crossing INP to OUT at half VDDL
.meas tran delay trig v(vin) val=0 td={tlrst} fall=1 targ v(out) val={vddl/2} td={tlrst} rise=1
.meas tran delay_ns param='delay*1e9'
.meas tran out_before find v(out) at={tlrst+19n}
.meas tran preamp_before find v(vout) at={tlrst+19n}
