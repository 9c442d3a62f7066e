* comp_delay: comparator delay at both ends of the input range

.param vlow=0.88 vhigh=1.98
.param tstart=100n slope=78.1 vstart=13m
.param rstore=5k cstore=1p

* supplies, one VDDA source per copy for its current
vdda_lo vdda_lo 0 {vdd}
vdda_hi vdda_hi 0 {vdd}
vdrive vdrive 0 {vdd}
vddl vddl 0 {vddl}

* controls from the logic supply through level shifters
* EQ falls as the ramp starts and LRST falls 20 ns later
veq eq_in 0 pulse({vddl} 0 {tstart} 0.2n 0.2n 1u 2u)
vlrst lrst_in 0 pulse({vddl} 0 {tstart+20n} 0.2n 0.2n 1u 2u)

* INN minus INP at the sources, falling at slope uV/ns from vstart
vramp ramp 0 pwl(0 {vstart} {tstart} {vstart} {tstart+400n} {vstart-400*slope*1u})

* low end of the input range
vlevel_lo level_lo 0 {vlow}
vinn_lo innsrc_lo ramp {vlow}
rinp_lo level_lo inp_lo {rstore}
cinp_lo inp_lo 0 {cstore}
rinn_lo innsrc_lo inn_lo {rstore}
cinn_lo inn_lo 0 {cstore}
req_lo eq_in eqa_lo 200
rlrst_lo lrst_in lrsta_lo 200
xeq_lo vdrive vddl eqa_lo eq_lo 0 lsup
xlrst_lo vdrive vddl lrsta_lo lrst_lo 0 lsup
ibc_lo ibc_lo 0 5u
xdut_lo vdda_lo vddl inp_lo inn_lo ibc_lo eq_lo lrst_lo 0 out_lo 0 comparator
xflop_lo q_lo qn_lo 0 out_lo vddl vddl 0 sg13g2_dfrbp_1

* high end of the input range
vlevel_hi level_hi 0 {vhigh}
vinn_hi innsrc_hi ramp {vhigh}
rinp_hi level_hi inp_hi {rstore}
cinp_hi inp_hi 0 {cstore}
rinn_hi innsrc_hi inn_hi {rstore}
cinn_hi inn_hi 0 {cstore}
req_hi eq_in eqa_hi 200
rlrst_hi lrst_in lrsta_hi 200
xeq_hi vdrive vddl eqa_hi eq_hi 0 lsup
xlrst_hi vdrive vddl lrsta_hi lrst_hi 0 lsup
ibc_hi ibc_hi 0 5u
xdut_hi vdda_hi vddl inp_hi inn_hi ibc_hi eq_hi lrst_hi 0 out_hi 0 comparator
xflop_hi q_hi qn_hi 0 out_hi vddl vddl 0 sg13g2_dfrbp_1

* probes: input difference, preamp output and input-pair V_SD
ein_lo vin_lo 0 inn_lo inp_lo 1
eout_lo vout_lo 0 xdut_lo.out2p xdut_lo.out2n 1
esd_lo vsd_lo 0 xdut_lo.tail1 xdut_lo.out1n 1
ein_hi vin_hi 0 inn_hi inp_hi 1
eout_hi vout_hi 0 xdut_hi.out2p xdut_hi.out2n 1
esd_hi vsd_hi 0 xdut_hi.tail1 xdut_hi.out1n 1
etail_hi vtail_hi 0 vdda_hi xdut_hi.tail1 1

.save v(vin_lo) v(vout_lo) v(vsd_lo) v(out_lo) i(vdda_lo)
.save v(vin_hi) v(vout_hi) v(vsd_hi) v(out_hi) i(vdda_hi) v(vtail_hi)
.save @n.xdut_lo.xm6.nsg13_hv_pmos[vdss] @n.xdut_hi.xm6.nsg13_hv_pmos[vdss]
.save @n.xdut_hi.xm2.nsg13_hv_pmos[vdss]

.tran 0.1n 400n

* delay from INN crossing INP to OUT at half VDDL
.meas tran delay_lo trig v(vin_lo) val=0 fall=1 targ v(out_lo) val={vddl/2} rise=1
.meas tran delay_hi trig v(vin_hi) val=0 fall=1 targ v(out_hi) val={vddl/2} rise=1
.meas tran delay_lo_ns param='delay_lo*1e9'
.meas tran delay_hi_ns param='delay_hi*1e9'
.meas tran delay_ns param='max(delay_lo_ns, delay_hi_ns)'

* The diagnostics below come from the schematic.

* preamp gain from the ramp, between 2 mV either side of the crossing
.meas tran vout_before_lo find v(vout_lo) when v(vin_lo)=2m fall=1
.meas tran vout_after_lo find v(vout_lo) when v(vin_lo)=-2m fall=1
.meas tran vout_before_hi find v(vout_hi) when v(vin_hi)=2m fall=1
.meas tran vout_after_hi find v(vout_hi) when v(vin_hi)=-2m fall=1
.meas tran gain_preamp param='min(vout_after_lo-vout_before_lo, vout_after_hi-vout_before_hi)/4m'

* input pair and tail room at the crossing
* vdss is read from the devices, so these lines need the schematic netlist
.meas tran vsd_pair_lo find v(vsd_lo) when v(vin_lo)=0 fall=1
.meas tran vdsat_pair_lo find @n.xdut_lo.xm6.nsg13_hv_pmos[vdss] when v(vin_lo)=0 fall=1
.meas tran vsd_pair_hi find v(vsd_hi) when v(vin_hi)=0 fall=1
.meas tran vdsat_pair_hi find @n.xdut_hi.xm6.nsg13_hv_pmos[vdss] when v(vin_hi)=0 fall=1
.meas tran vsd_tail_hi find v(vtail_hi) when v(vin_hi)=0 fall=1
.meas tran vdsat_tail_hi find @n.xdut_hi.xm2.nsg13_hv_pmos[vdss] when v(vin_hi)=0 fall=1
.meas tran vsd_margin_lo_v param='vsd_pair_lo-vdsat_pair_lo'
.meas tran vsd_margin_hi_v param='vsd_pair_hi-vdsat_pair_hi'
.meas tran tail_margin_hi_v param='vsd_tail_hi-vdsat_tail_hi'

* idle current while the ramp runs, before the crossing (includes the 5 uA through IBC)
.meas tran idd_lo avg i(vdda_lo) from={tstart+40n} to={tstart+80n}
.meas tran idd_hi avg i(vdda_hi) from={tstart+40n} to={tstart+80n}
.meas tran idd_ua param='-1e6*min(idd_lo, idd_hi)'

.end
