* comparator alone: delay at both ends of the column range, kit stores, switches and flop

.include $ROOT/benches/lib/reference.sp
.param tshs=300n tshr=600n trun=700n tlrst={trun+20n} tend=1050n tstop=1150n
.param slope=78.1 pedestal=13.3m rest=1.0

* IBC sink: the bench reference into a kit NMOS mirror
.subckt sink VDDA IBC VSS
xref VDDA ref reference
xm1 ref ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 IBC ref VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sink

* column, stores and ramp node of one copy, as in the storage and rampgen cells
.subckt front LEVEL RAMPSRC SHS SHR INP INN VSS
rcol LEVEL col 20k
xccol col VSS cparasitic C=200f
xms col SHS INP VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr col SHR INN VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs INP VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcr INN ramp cap_cmim w=25.8e-6 l=25.8e-6 m=1
rramp RAMPSRC ramp 2k
xcramp ramp VSS cap_cmim w=81.6e-6 l=81.6e-6 m=1
.ends front

* supplies, one VDDA source per copy for its current
vdda_lo vdda_lo 0 {vdd}
vdda_hi vdda_hi 0 {vdd}
vddl vddl 0 {vddl}

* 3.3 V controls with 1 ns edges through 200 Ohm
vshs shs_in 0 pwl(0 {vdd} {tshs} {vdd} {tshs+1n} 0)
vshr shr_in 0 pwl(0 {vdd} {tshr} {vdd} {tshr+1n} 0)
veq eq_in 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0 {tend} 0 {tend+1n} {vdd})
vlrst lrst_in 0 pwl(0 {vdd} {tlrst} {vdd} {tlrst+1n} 0 {tend} 0 {tend+1n} {vdd})
rshs shs_in shs 200
rshr shr_in shr 200
req eq_in eq 200
rlrst lrst_in lrst 200

* ramp: held at rest, the 20 T pedestal from SHR open, then falling at the nominal slope
vramp rampsrc 0 pwl(0 {rest} {tshr} {rest} {trun} {rest+pedestal} {tstop} {rest+pedestal-slope*1e3*(tstop-trun)})

* low end of the input range
vlevel_lo level_lo 0 {vlow}
xfront_lo level_lo rampsrc shs shr inp_lo inn_lo 0 front
xbias_lo vdda_lo ibc_lo 0 sink
xdut_lo vdda_lo vddl inp_lo inn_lo ibc_lo eq lrst 0 out_lo 0 comparator
xflop_lo q_lo qn_lo 0 out_lo vddl vddl 0 sg13g2_dfrbp_1

* high end of the input range
vlevel_hi level_hi 0 {vhigh}
xfront_hi level_hi rampsrc shs shr inp_hi inn_hi 0 front
xbias_hi vdda_hi ibc_hi 0 sink
xdut_hi vdda_hi vddl inp_hi inn_hi ibc_hi eq lrst 0 out_hi 0 comparator
xflop_hi q_hi qn_hi 0 out_hi vddl vddl 0 sg13g2_dfrbp_1

* probes: input difference, preamp output and input-pair V_SD
ein_lo vin_lo 0 inn_lo inp_lo 1
eout_lo vout_lo 0 xdut_lo.out2p xdut_lo.out2n 1
esd_lo vsd_lo 0 xdut_lo.tail1 xdut_lo.out1n 1
ein_hi vin_hi 0 inn_hi inp_hi 1
eout_hi vout_hi 0 xdut_hi.out2p xdut_hi.out2n 1
esd_hi vsd_hi 0 xdut_hi.tail1 xdut_hi.out1n 1

.tran 0.1n {tstop}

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

* input pair V_SD at the crossing, against about 0.2 V of saturation voltage
.meas tran vsd_pair_lo_v find v(vsd_lo) when v(vin_lo)=0 td={trun} fall=1
.meas tran vsd_pair_hi_v find v(vsd_hi) when v(vin_hi)=0 td={trun} fall=1

* supply current while the ramp runs, before the crossing (the 5 uA reference included)
.meas tran idd_lo avg i(vdda_lo) from={trun+40n} to={trun+80n}
.meas tran idd_hi avg i(vdda_hi) from={trun+40n} to={trun+80n}
.meas tran idd_ua param='-1e6*min(idd_lo, idd_hi)'

* the largest excursion of any comparator node beyond its rails, from EQ falling to after the next reset
.meas tran tail1_max_lo max v(xdut_lo.tail1) from={trun-50n} to={tstop}
.meas tran tail1_min_lo min v(xdut_lo.tail1) from={trun-50n} to={tstop}
.meas tran tail2_max_lo max v(xdut_lo.tail2) from={trun-50n} to={tstop}
.meas tran tail2_min_lo min v(xdut_lo.tail2) from={trun-50n} to={tstop}
.meas tran tail3_max_lo max v(xdut_lo.tail3) from={trun-50n} to={tstop}
.meas tran tail3_min_lo min v(xdut_lo.tail3) from={trun-50n} to={tstop}
.meas tran out1p_max_lo max v(xdut_lo.out1p) from={trun-50n} to={tstop}
.meas tran out1p_min_lo min v(xdut_lo.out1p) from={trun-50n} to={tstop}
.meas tran out1n_max_lo max v(xdut_lo.out1n) from={trun-50n} to={tstop}
.meas tran out1n_min_lo min v(xdut_lo.out1n) from={trun-50n} to={tstop}
.meas tran out2p_max_lo max v(xdut_lo.out2p) from={trun-50n} to={tstop}
.meas tran out2p_min_lo min v(xdut_lo.out2p) from={trun-50n} to={tstop}
.meas tran out2n_max_lo max v(xdut_lo.out2n) from={trun-50n} to={tstop}
.meas tran out2n_min_lo min v(xdut_lo.out2n) from={trun-50n} to={tstop}
.meas tran da_max_lo max v(xdut_lo.da) from={trun-50n} to={tstop}
.meas tran da_min_lo min v(xdut_lo.da) from={trun-50n} to={tstop}
.meas tran db_max_lo max v(xdut_lo.db) from={trun-50n} to={tstop}
.meas tran db_min_lo min v(xdut_lo.db) from={trun-50n} to={tstop}
.meas tran setb_max_lo max v(xdut_lo.setb) from={trun-50n} to={tstop}
.meas tran setb_min_lo min v(xdut_lo.setb) from={trun-50n} to={tstop}
.meas tran set_max_lo max v(xdut_lo.set) from={trun-50n} to={tstop}
.meas tran set_min_lo min v(xdut_lo.set) from={trun-50n} to={tstop}
.meas tran q_max_lo max v(xdut_lo.q) from={trun-50n} to={tstop}
.meas tran q_min_lo min v(xdut_lo.q) from={trun-50n} to={tstop}
.meas tran qb_max_lo max v(xdut_lo.qb) from={trun-50n} to={tstop}
.meas tran qb_min_lo min v(xdut_lo.qb) from={trun-50n} to={tstop}
.meas tran nor1_max_lo max v(xdut_lo.nor1) from={trun-50n} to={tstop}
.meas tran nor1_min_lo min v(xdut_lo.nor1) from={trun-50n} to={tstop}
.meas tran nor2_max_lo max v(xdut_lo.nor2) from={trun-50n} to={tstop}
.meas tran nor2_min_lo min v(xdut_lo.nor2) from={trun-50n} to={tstop}
.meas tran ql_max_lo max v(xdut_lo.ql) from={trun-50n} to={tstop}
.meas tran ql_min_lo min v(xdut_lo.ql) from={trun-50n} to={tstop}
.meas tran out_max_lo max v(out_lo) from={trun-50n} to={tstop}
.meas tran out_min_lo min v(out_lo) from={trun-50n} to={tstop}
.meas tran tail1_max_hi max v(xdut_hi.tail1) from={trun-50n} to={tstop}
.meas tran tail1_min_hi min v(xdut_hi.tail1) from={trun-50n} to={tstop}
.meas tran tail2_max_hi max v(xdut_hi.tail2) from={trun-50n} to={tstop}
.meas tran tail2_min_hi min v(xdut_hi.tail2) from={trun-50n} to={tstop}
.meas tran tail3_max_hi max v(xdut_hi.tail3) from={trun-50n} to={tstop}
.meas tran tail3_min_hi min v(xdut_hi.tail3) from={trun-50n} to={tstop}
.meas tran out1p_max_hi max v(xdut_hi.out1p) from={trun-50n} to={tstop}
.meas tran out1p_min_hi min v(xdut_hi.out1p) from={trun-50n} to={tstop}
.meas tran out1n_max_hi max v(xdut_hi.out1n) from={trun-50n} to={tstop}
.meas tran out1n_min_hi min v(xdut_hi.out1n) from={trun-50n} to={tstop}
.meas tran out2p_max_hi max v(xdut_hi.out2p) from={trun-50n} to={tstop}
.meas tran out2p_min_hi min v(xdut_hi.out2p) from={trun-50n} to={tstop}
.meas tran out2n_max_hi max v(xdut_hi.out2n) from={trun-50n} to={tstop}
.meas tran out2n_min_hi min v(xdut_hi.out2n) from={trun-50n} to={tstop}
.meas tran da_max_hi max v(xdut_hi.da) from={trun-50n} to={tstop}
.meas tran da_min_hi min v(xdut_hi.da) from={trun-50n} to={tstop}
.meas tran db_max_hi max v(xdut_hi.db) from={trun-50n} to={tstop}
.meas tran db_min_hi min v(xdut_hi.db) from={trun-50n} to={tstop}
.meas tran setb_max_hi max v(xdut_hi.setb) from={trun-50n} to={tstop}
.meas tran setb_min_hi min v(xdut_hi.setb) from={trun-50n} to={tstop}
.meas tran set_max_hi max v(xdut_hi.set) from={trun-50n} to={tstop}
.meas tran set_min_hi min v(xdut_hi.set) from={trun-50n} to={tstop}
.meas tran q_max_hi max v(xdut_hi.q) from={trun-50n} to={tstop}
.meas tran q_min_hi min v(xdut_hi.q) from={trun-50n} to={tstop}
.meas tran qb_max_hi max v(xdut_hi.qb) from={trun-50n} to={tstop}
.meas tran qb_min_hi min v(xdut_hi.qb) from={trun-50n} to={tstop}
.meas tran nor1_max_hi max v(xdut_hi.nor1) from={trun-50n} to={tstop}
.meas tran nor1_min_hi min v(xdut_hi.nor1) from={trun-50n} to={tstop}
.meas tran nor2_max_hi max v(xdut_hi.nor2) from={trun-50n} to={tstop}
.meas tran nor2_min_hi min v(xdut_hi.nor2) from={trun-50n} to={tstop}
.meas tran ql_max_hi max v(xdut_hi.ql) from={trun-50n} to={tstop}
.meas tran ql_min_hi min v(xdut_hi.ql) from={trun-50n} to={tstop}
.meas tran out_max_hi max v(out_hi) from={trun-50n} to={tstop}
.meas tran out_min_hi min v(out_hi) from={trun-50n} to={tstop}
.meas tran rail_part0 param='max(max(max(max(max(max(max(tail1_max_lo-vdd, tail2_max_lo-vdd), tail3_max_lo-vdd), out1p_max_lo-vdd), out1n_max_lo-vdd), out2p_max_lo-vdd), out2n_max_lo-vdd), da_max_lo-vdd)'
.meas tran rail_part1 param='max(max(max(max(max(max(max(db_max_lo-vdd, setb_max_lo-vdd), set_max_lo-vdd), q_max_lo-vdd), qb_max_lo-vdd), nor1_max_lo-vdd), nor2_max_lo-vdd), -tail1_min_lo)'
.meas tran rail_part2 param='max(max(max(max(max(max(max(-tail2_min_lo, -tail3_min_lo), -out1p_min_lo), -out1n_min_lo), -out2p_min_lo), -out2n_min_lo), -da_min_lo), -db_min_lo)'
.meas tran rail_part3 param='max(max(max(max(max(max(max(-setb_min_lo, -set_min_lo), -q_min_lo), -qb_min_lo), -nor1_min_lo), -nor2_min_lo), ql_max_lo-vddl), out_max_lo-vddl)'
.meas tran rail_part4 param='max(max(max(max(max(max(max(-ql_min_lo, -out_min_lo), tail1_max_hi-vdd), tail2_max_hi-vdd), tail3_max_hi-vdd), out1p_max_hi-vdd), out1n_max_hi-vdd), out2p_max_hi-vdd)'
.meas tran rail_part5 param='max(max(max(max(max(max(max(out2n_max_hi-vdd, da_max_hi-vdd), db_max_hi-vdd), setb_max_hi-vdd), set_max_hi-vdd), q_max_hi-vdd), qb_max_hi-vdd), nor1_max_hi-vdd)'
.meas tran rail_part6 param='max(max(max(max(max(max(max(nor2_max_hi-vdd, -tail1_min_hi), -tail2_min_hi), -tail3_min_hi), -out1p_min_hi), -out1n_min_hi), -out2p_min_hi), -out2n_min_hi)'
.meas tran rail_part7 param='max(max(max(max(max(max(max(-da_min_hi, -db_min_hi), -setb_min_hi), -set_min_hi), -q_min_hi), -qb_min_hi), -nor1_min_hi), -nor2_min_hi)'
.meas tran rail_part8 param='max(max(max(ql_max_hi-vddl, out_max_hi-vddl), -ql_min_hi), -out_min_hi)'
.meas tran rail_excess_v param='max(max(max(max(max(max(max(max(rail_part0, rail_part1), rail_part2), rail_part3), rail_part4), rail_part5), rail_part6), rail_part7), rail_part8)'
