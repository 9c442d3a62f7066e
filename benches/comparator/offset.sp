* comparator input offset: the decision stage's trip point in a DC sweep of INN - INP

.include $ROOT/benches/lib/reference.sp
.param vcm=1.4

* IBC sink: the bench reference into a kit NMOS mirror
.subckt sink VDDA IBC VSS
xref VDDA ref reference
xm1 ref ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 IBC ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sink

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vinp inp 0 {vcm}
vdiff inn inp 0
veq eq 0 0
vlrst lrst 0 0
vpd pd 0 0
xbias vdda ibc 0 sink
xdut vdda vddl inp inn ibc eq lrst pd out 0 comparator

.dc vdiff -20m 20m 0.02m
.meas dc trip when v(xdut.setb)={vdd/2} cross=1
.meas dc offset_mv param='trip*1000'
.end
