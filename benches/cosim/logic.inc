* ports: VDDL VSS RST_N START PDN CMP PD SEL RST SHS SHR TINJ RRST STEP RUN LRST EQ TS5..TS0 TO4..TO0 CODE10..CODE0 OVF DONE
* The deck supplies the Icarus model with the register plusargs (+ts= +to= +rl= +rl0= .. +rl7= +inject=), as in
* .model bioslope_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/cosim.vvp" "+rl=128"]
* Output levels follow the parameter vddl, not the VDDL pin. At the operating point every output
* reads 0 (PD included), and the reset values arrive about 0.2 ns into the transient.

.subckt logic VDDL VSS RST_N START PDN CMP PD SEL RST SHS SHR TINJ RRST STEP RUN LRST
+ EQ TS5 TS4 TS3 TS2 TS1 TS0 TO4 TO3 TO2 TO1 TO0 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5
+ CODE4 CODE3 CODE2 CODE1 CODE0 OVF DONE

* input pins
ain [%vd(RST_N VSS) %vd(START VSS) %vd(PDN VSS) %vd(CMP VSS)]
+ [rst_n_d start_d pdn_d cmp_d] input_bridge
* One threshold at mid-supply, so an input never passes through X: an edge of
* 0 -> X -> 1 would be two edges in Icarus. The 200 MHz clock is made inside the logic's
* bench top (cosim_top), as an event clock.
.model input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
cpin_rst_n RST_N VSS 5f
cpin_start START VSS 5f
cpin_pdn PDN VSS 5f
cpin_cmp CMP VSS 5f

* counter and control
acore [rst_n_d start_d pdn_d cmp_d]
+ [pd_d sel_d rst_d shs_d shr_d tinj_d rrst_d step_d run_d lrst_d eq_d ts5_d ts4_d ts3_d
+ ts2_d ts1_d ts0_d to4_d to3_d to2_d to1_d to0_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d ovf_d done_d] bioslope_vvp

* output drivers
aout [pd_d sel_d rst_d shs_d shr_d tinj_d rrst_d step_d run_d lrst_d eq_d ts5_d ts4_d
+ ts3_d ts2_d ts1_d ts0_d to4_d to3_d to2_d to1_d to0_d code10_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d done_d]
+ [%vd(pd_drive VSS) %vd(sel_drive VSS) %vd(rst_drive VSS) %vd(shs_drive VSS)
+ %vd(shr_drive VSS) %vd(tinj_drive VSS) %vd(rrst_drive VSS) %vd(step_drive VSS)
+ %vd(run_drive VSS) %vd(lrst_drive VSS) %vd(eq_drive VSS) %vd(ts5_drive VSS)
+ %vd(ts4_drive VSS) %vd(ts3_drive VSS) %vd(ts2_drive VSS) %vd(ts1_drive VSS)
+ %vd(ts0_drive VSS) %vd(to4_drive VSS) %vd(to3_drive VSS) %vd(to2_drive VSS)
+ %vd(to1_drive VSS) %vd(to0_drive VSS) %vd(code10_drive VSS) %vd(code9_drive VSS)
+ %vd(code8_drive VSS) %vd(code7_drive VSS) %vd(code6_drive VSS) %vd(code5_drive VSS)
+ %vd(code4_drive VSS) %vd(code3_drive VSS) %vd(code2_drive VSS) %vd(code1_drive VSS)
+ %vd(code0_drive VSS) %vd(ovf_drive VSS) %vd(done_drive VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n
rdrive_pd pd_drive PD 1k
rdrive_sel sel_drive SEL 1k
rdrive_rst rst_drive RST 1k
rdrive_shs shs_drive SHS 1k
rdrive_shr shr_drive SHR 1k
rdrive_tinj tinj_drive TINJ 1k
rdrive_rrst rrst_drive RRST 1k
rdrive_step step_drive STEP 1k
rdrive_run run_drive RUN 1k
rdrive_lrst lrst_drive LRST 1k
rdrive_eq eq_drive EQ 1k
rdrive_ts5 ts5_drive TS5 1k
rdrive_ts4 ts4_drive TS4 1k
rdrive_ts3 ts3_drive TS3 1k
rdrive_ts2 ts2_drive TS2 1k
rdrive_ts1 ts1_drive TS1 1k
rdrive_ts0 ts0_drive TS0 1k
rdrive_to4 to4_drive TO4 1k
rdrive_to3 to3_drive TO3 1k
rdrive_to2 to2_drive TO2 1k
rdrive_to1 to1_drive TO1 1k
rdrive_to0 to0_drive TO0 1k
rdrive_code10 code10_drive CODE10 1k
rdrive_code9 code9_drive CODE9 1k
rdrive_code8 code8_drive CODE8 1k
rdrive_code7 code7_drive CODE7 1k
rdrive_code6 code6_drive CODE6 1k
rdrive_code5 code5_drive CODE5 1k
rdrive_code4 code4_drive CODE4 1k
rdrive_code3 code3_drive CODE3 1k
rdrive_code2 code2_drive CODE2 1k
rdrive_code1 code1_drive CODE1 1k
rdrive_code0 code0_drive CODE0 1k
rdrive_ovf ovf_drive OVF 1k
rdrive_done done_drive DONE 1k
.ends logic
