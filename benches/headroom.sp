headroom: column load saturation against the lowest column level (schematic)
.include benches/lib/photodiode.sp
.include benches/lib/reference.sp

vdda vdda 0 {vdd}
xref vdda ibias reference
xbias vdda ibias 0 vbn vbc ibr ibc 0 bias

* the ramp generator and the comparator load IBR and IBC, held idle
* RRST holds RAMP at its rest level, TS = 32 and TO = 16, EQ and LRST on.
vddl vddl 0 {vddl}
rhigh vdda high 1k
rlow low 0 1k
xramp vdda ibr high low low low high low low low low low high low low low low ramp 0 rampgen
vlevel level 0 1.4
rinp level inp_cmp 20k
rinn level inn_cmp 20k
xcmp vdda vddl inp_cmp inn_cmp ibc high high low cmp_out 0 comparator

* pixel from a discharged photodiode: soft reset for 100 T, then row select
vrst rst0 0 pwl(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
rrst rst0 rst 1k
vsel sel0 0 pwl(0 0 650n 0 650.2n {vdd})
rsel sel0 sel 1k
xpd pd 0 photodiode iphoto=0
xpix vdda rst sel pd col 0 pixel3t
xload vdda col 0 0 vbn vbc 0 colload
xhold col 0 0 0 inp inn 0 storage
.ic v(pd)=1.6

* a second load with its column forced, for its saturation voltage
vforce colf 0 1.4
xloadf vdda colf 0 0 vbn vbc 0 colload

.control
tran 1n 2u
meas tran vcol_reset_v find v(col) at=1.9u
meas tran vpd_reset_v find v(pd) at=1.9u
set vreset = $&vcol_reset_v
dc vforce 0 2.5 2m
let iload = -i(vforce)
meas dc iref find iload at=$vreset
let ilow = 0.99*iref
meas dc vsat_v when iload=ilow cross=1
let vcol_full_v = $vreset - 0.4
let headroom_v = vcol_full_v - vsat_v
print vcol_full_v headroom_v
.endc
.end
