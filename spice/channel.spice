* bioslope channel: pixel, column load, CDS store, ramp, comparator, bias and level shifters
* 1.2 V controls come in lower case; their 3.3 V copies end in _h.
* pdown is the power-down control (the name pd would clash with the photodiode node PD).

.subckt channel VDDA VDDL VSS IBIAS VTINJ PD
+ pdown sel rst shs shr tinj rrst step run lrst eq
+ ts5 ts4 ts3 ts2 ts1 ts0 to4 to3 to2 to1 to0 CMP

* signal path
xpix VDDA rst_h sel_h PD COL VSS pixel3t
xload VDDA COL VTINJ tinj_h VBN VBC VSS colload
xstore COL shs_h shr_h RAMP INP INN VSS storage
xramp VDDA IBR rrst_h step_h run_h pdown_h ts5_h ts4_h ts3_h ts2_h ts1_h ts0_h
+ to4_h to3_h to2_h to1_h to0_h RAMP VSS rampgen
xcmp VDDA VDDL INP INN IBC eq_h lrst_h pdown_h CMP VSS comparator
xbias VDDA IBIAS pdown_h VBN VBC IBR IBC VSS bias

* controls
xls_pdown VDDA VDDL pdown pdown_h VSS lsup
xls_sel VDDA VDDL sel sel_h VSS lsup
xls_rst VDDA VDDL rst rst_h VSS lsup
xls_shs VDDA VDDL shs shs_h VSS lsup
xls_shr VDDA VDDL shr shr_h VSS lsup
xls_tinj VDDA VDDL tinj tinj_h VSS lsup
xls_rrst VDDA VDDL rrst rrst_h VSS lsup
xls_step VDDA VDDL step step_h VSS lsup
xls_run VDDA VDDL run run_h VSS lsup
xls_lrst VDDA VDDL lrst lrst_h VSS lsup
xls_eq VDDA VDDL eq eq_h VSS lsup

* trim bits
xls_ts5 VDDA VDDL ts5 ts5_h VSS lsup
xls_ts4 VDDA VDDL ts4 ts4_h VSS lsup
xls_ts3 VDDA VDDL ts3 ts3_h VSS lsup
xls_ts2 VDDA VDDL ts2 ts2_h VSS lsup
xls_ts1 VDDA VDDL ts1 ts1_h VSS lsup
xls_ts0 VDDA VDDL ts0 ts0_h VSS lsup
xls_to4 VDDA VDDL to4 to4_h VSS lsup
xls_to3 VDDA VDDL to3 to3_h VSS lsup
xls_to2 VDDA VDDL to2 to2_h VSS lsup
xls_to1 VDDA VDDL to1 to1_h VSS lsup
xls_to0 VDDA VDDL to0 to0_h VSS lsup
.ends channel
