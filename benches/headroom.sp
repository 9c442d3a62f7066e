headroom: column load saturation against the lowest column level (schematic)
.include benches/lib/photodiode.sp
.include benches/lib/reference.sp
.param vddl=1.2

vdda vdda 0 {vdd}
xref vdda ibias reference
xbias vdda ibias 0 vbn vbc ibr ibc 0 bias

* the ramp reference and the comparator mirror as loads on the bias outputs
xibr ibr ibr 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibc ibc ibc vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
