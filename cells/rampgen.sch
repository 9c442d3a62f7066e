v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp generator: trimmed sink on RAMP, pedestal packet, rest level} -400 -1400 0 0 0.4 0.4 {}
T {The trim runs at I_T = 3.9 uA (mid-code), five times I_RAMP, and is divided down by 4/10 in the PMOS mirror and 2/4
in the NMOS sink, so every ratio from IBR to RAMP runs near gm/I = 7 /V on units of 15 to 47 um2. At the ramp's own
0.78 uA a 156-unit bank in strong inversion would need 5 nA units hundreds of um long. Three mirror stages stay:
the pedestal needs a PMOS gate carrying the trimmed current, and RAMP needs an NMOS sink.} -400 -1300 0 0 0.25 0.25 {}
T {V_A is two NMOS V_GS (QA): about 1.35 V at tt. VCN, one long diode at four times the units' current density, holds
XD and XS near 0.45 V, 0.2 V above the units' V_DSAT, at every corner.} -400 -1160 0 0 0.25 0.25 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -380 -330 0 0 {name=p2 lab=IBR}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=RRST}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=STEP}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=RUN}
C {ipin.sym} -380 -210 0 0 {name=p6 lab=PD}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=TS5}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=TS4}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=TS3}
C {ipin.sym} -380 -90 0 0 {name=p10 lab=TS2}
C {ipin.sym} -380 -60 0 0 {name=p11 lab=TS1}
C {ipin.sym} -380 -30 0 0 {name=p12 lab=TS0}
C {ipin.sym} -380 0 0 0 {name=p13 lab=TO4}
C {ipin.sym} -380 30 0 0 {name=p14 lab=TO3}
C {ipin.sym} -380 60 0 0 {name=p15 lab=TO2}
C {ipin.sym} -380 90 0 0 {name=p16 lab=TO1}
C {ipin.sym} -380 120 0 0 {name=p17 lab=TO0}
C {iopin.sym} -380 150 0 0 {name=p18 lab=RAMP}
C {iopin.sym} -380 180 0 0 {name=p19 lab=VSS}
T {input diode: IBR = 2 uA in 10 DAC units,
0.2 uA a unit, gm/I near 7 /V} 50 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=MNB l=15u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=IBR}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=IBR}
C {lab_pin.sym} 20 -770 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=VSS}
T {DAC unit 1 um by 15 um: 1.8 mV sigma
of V_T, 0.3 % of W; 0.5 % sigma of
the fixed part against MNB} 60 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -580 0 0 {name=MK l=15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -610 0 0 {name=l5 lab=PK}
C {lab_pin.sym} -20 -580 0 0 {name=l6 lab=IBR}
C {lab_pin.sym} 20 -550 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -580 0 0 {name=l8 lab=VSS}
T {one unit for the rest-level stack} 60 -630 0 0 0.2 0.2 {}
T {fixed part: 15.5 units = 124 / 8} 350 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -800 0 0 {name=MDF l=15u w=1u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -830 0 0 {name=l13 lab=XD}
C {lab_pin.sym} 280 -800 0 0 {name=l14 lab=IBR}
C {lab_pin.sym} 320 -770 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=l16 lab=VSS}
T {15 units} 360 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -580 0 0 {name=MDH l=13.8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -610 0 0 {name=l17 lab=XD}
C {lab_pin.sym} 280 -580 0 0 {name=l18 lab=IBR}
C {lab_pin.sym} 320 -550 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -580 0 0 {name=l20 lab=VSS}
T {half unit: half the width, a little
shorter for the narrow-width effect} 360 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -800 0 0 {name=MS5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -830 0 0 {name=l21 lab=XD}
C {lab_pin.sym} 580 -800 0 0 {name=l22 lab=TS5}
C {lab_pin.sym} 620 -770 0 0 {name=l23 lab=DT5}
C {lab_pin.sym} 620 -800 0 0 {name=l24 lab=VSS}
T {bit switch, L = 0.6 um} 660 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -580 0 0 {name=MD5 l=15u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -610 0 0 {name=l25 lab=DT5}
C {lab_pin.sym} 580 -580 0 0 {name=l26 lab=IBR}
C {lab_pin.sym} 620 -550 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -580 0 0 {name=l28 lab=VSS}
T {TS5: 4 units} 660 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -800 0 0 {name=MS4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -830 0 0 {name=l29 lab=XD}
C {lab_pin.sym} 880 -800 0 0 {name=l30 lab=TS4}
C {lab_pin.sym} 920 -770 0 0 {name=l31 lab=DT4}
C {lab_pin.sym} 920 -800 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -580 0 0 {name=MD4 l=15u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -610 0 0 {name=l33 lab=DT4}
C {lab_pin.sym} 880 -580 0 0 {name=l34 lab=IBR}
C {lab_pin.sym} 920 -550 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 -580 0 0 {name=l36 lab=VSS}
T {TS4: 2 units} 960 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -800 0 0 {name=MS3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -830 0 0 {name=l37 lab=XD}
C {lab_pin.sym} 1180 -800 0 0 {name=l38 lab=TS3}
C {lab_pin.sym} 1220 -770 0 0 {name=l39 lab=DT3}
C {lab_pin.sym} 1220 -800 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -580 0 0 {name=MD3 l=15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -610 0 0 {name=l41 lab=DT3}
C {lab_pin.sym} 1180 -580 0 0 {name=l42 lab=IBR}
C {lab_pin.sym} 1220 -550 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 -580 0 0 {name=l44 lab=VSS}
T {TS3: 1 unit} 1260 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -800 0 0 {name=MS2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -830 0 0 {name=l45 lab=XD}
C {lab_pin.sym} 1480 -800 0 0 {name=l46 lab=TS2}
C {lab_pin.sym} 1520 -770 0 0 {name=l47 lab=DT2}
C {lab_pin.sym} 1520 -800 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -580 0 0 {name=MD2 l=13.8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -610 0 0 {name=l49 lab=DT2}
C {lab_pin.sym} 1480 -580 0 0 {name=l50 lab=IBR}
C {lab_pin.sym} 1520 -550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -580 0 0 {name=l52 lab=VSS}
T {TS2: as the half unit} 1560 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -800 0 0 {name=MS1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -830 0 0 {name=l53 lab=XD}
C {lab_pin.sym} 1780 -800 0 0 {name=l54 lab=TS1}
C {lab_pin.sym} 1820 -770 0 0 {name=l55 lab=DT1}
C {lab_pin.sym} 1820 -800 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -580 0 0 {name=MD1 l=26.9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 -610 0 0 {name=l57 lab=DT1}
C {lab_pin.sym} 1780 -580 0 0 {name=l58 lab=IBR}
C {lab_pin.sym} 1820 -550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 -580 0 0 {name=l60 lab=VSS}
T {TS1: a quarter unit} 1860 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -800 0 0 {name=MS0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -830 0 0 {name=l61 lab=XD}
C {lab_pin.sym} 2080 -800 0 0 {name=l62 lab=TS0}
C {lab_pin.sym} 2120 -770 0 0 {name=l63 lab=DT0}
C {lab_pin.sym} 2120 -800 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -580 0 0 {name=MD0 l=35.6u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
C {lab_pin.sym} 2120 -610 0 0 {name=l65 lab=DT0}
C {lab_pin.sym} 2080 -580 0 0 {name=l66 lab=IBR}
C {lab_pin.sym} 2120 -550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2120 -580 0 0 {name=l68 lab=VSS}
T {TS0: an eighth of a unit} 2160 -630 0 0 0.2 0.2 {}
T {DAC cascode at VCN: XD sits
about 0.45 V, above the units' V_DSAT} 2450 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -800 0 0 {name=MCD l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2420 -830 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 2380 -800 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 2420 -770 0 0 {name=l71 lab=XD}
C {lab_pin.sym} 2420 -800 0 0 {name=l72 lab=VSS}
T {trimmed reference: 10 units of 3 um by 7.5 um,
gm/I near 7 /V; 0.4 % sigma against MPS} 2750 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -800 0 0 {name=MPT l=7.5u w=3u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2720 -830 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 2680 -800 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 2720 -770 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 2720 -800 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -580 0 0 {name=MPTC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2720 -610 0 0 {name=l77 lab=PG}
C {lab_pin.sym} 2680 -580 0 0 {name=l78 lab=VCP}
C {lab_pin.sym} 2720 -550 0 0 {name=l79 lab=VCP}
C {lab_pin.sym} 2720 -580 0 0 {name=l80 lab=VDDA}
T {stacked diode sets VCP} 2760 -630 0 0 0.2 0.2 {}
T {4 units to the sink input} 3050 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -800 0 0 {name=MPS l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3020 -830 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 2980 -800 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 3020 -770 0 0 {name=l83 lab=PS}
C {lab_pin.sym} 3020 -800 0 0 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -580 0 0 {name=MPSC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020 -610 0 0 {name=l85 lab=PS}
C {lab_pin.sym} 2980 -580 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 3020 -550 0 0 {name=l87 lab=NG}
C {lab_pin.sym} 3020 -580 0 0 {name=l88 lab=VDDA}
T {cascode} 3060 -630 0 0 0.2 0.2 {}
T {sink input, 4 units of 2.5 um by 19 um, gm/I
near 7 /V; low-voltage cascode, so ND sits at XS} 3350 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -800 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3320 -830 0 0 {name=l89 lab=NG}
C {lab_pin.sym} 3280 -800 0 0 {name=l90 lab=VCN}
C {lab_pin.sym} 3320 -770 0 0 {name=l91 lab=ND}
C {lab_pin.sym} 3320 -800 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -580 0 0 {name=MNS l=19u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 -610 0 0 {name=l93 lab=ND}
C {lab_pin.sym} 3280 -580 0 0 {name=l94 lab=NG}
C {lab_pin.sym} 3320 -550 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3320 -580 0 0 {name=l96 lab=VSS}
T {sink, 2 units: I_RAMP = I_T x 4/10 x 2/4;
0.6 % sigma against MNS, and its 1/f noise
falls with the area} 3650 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -800 0 0 {name=MSC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -830 0 0 {name=l97 lab=YS}
C {lab_pin.sym} 3580 -800 0 0 {name=l98 lab=VCN}
C {lab_pin.sym} 3620 -770 0 0 {name=l99 lab=XS}
C {lab_pin.sym} 3620 -800 0 0 {name=l100 lab=VSS}
T {sink cascode} 3660 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -580 0 0 {name=MSK l=19u w=2.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3620 -610 0 0 {name=l101 lab=XS}
C {lab_pin.sym} 3580 -580 0 0 {name=l102 lab=NG}
C {lab_pin.sym} 3620 -550 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3620 -580 0 0 {name=l104 lab=VSS}
T {cascode bias VCN: one V_GS at four
times the units' current density} 3950 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -800 0 0 {name=MPB l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3920 -830 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 3880 -800 0 0 {name=l106 lab=PK}
C {lab_pin.sym} 3920 -770 0 0 {name=l107 lab=VCN}
C {lab_pin.sym} 3920 -800 0 0 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -580 0 0 {name=MCB l=45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3920 -610 0 0 {name=l109 lab=VCN}
C {lab_pin.sym} 3880 -580 0 0 {name=l110 lab=VCN}
C {lab_pin.sym} 3920 -550 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3920 -580 0 0 {name=l112 lab=VSS}
T {RUN steers the sink onto RAMP,
otherwise into VA} 4250 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -800 0 0 {name=MRUN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4220 -830 0 0 {name=l113 lab=RAMP}
C {lab_pin.sym} 4180 -800 0 0 {name=l114 lab=RUN}
C {lab_pin.sym} 4220 -770 0 0 {name=l115 lab=YS}
C {lab_pin.sym} 4220 -800 0 0 {name=l116 lab=VSS}
T {L = 0.6 um} 4260 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -580 0 0 {name=MDUMP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4220 -610 0 0 {name=l117 lab=VA}
C {lab_pin.sym} 4180 -580 0 0 {name=l118 lab=RUNB}
C {lab_pin.sym} 4220 -550 0 0 {name=l119 lab=YS}
C {lab_pin.sym} 4220 -580 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -360 0 0 {name=MRIP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4220 -390 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 4180 -360 0 0 {name=l122 lab=RUN}
C {lab_pin.sym} 4220 -330 0 0 {name=l123 lab=RUNB}
C {lab_pin.sym} 4220 -360 0 0 {name=l124 lab=VDDA}
T {RUN inverter} 4260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -140 0 0 {name=MRIN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4220 -170 0 0 {name=l125 lab=RUNB}
C {lab_pin.sym} 4180 -140 0 0 {name=l126 lab=RUN}
C {lab_pin.sym} 4220 -110 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 4220 -140 0 0 {name=l128 lab=VSS}
T {pedestal: MPT's own 3 um by 7.5 um unit; five in series give one step,
about 0.101 I_RAMP, and one unit gives 4.94 steps; stacks below} 4550 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -580 0 0 {name=MPOC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4520 -610 0 0 {name=l133 lab=WP}
C {lab_pin.sym} 4480 -580 0 0 {name=l134 lab=VCP}
C {lab_pin.sym} 4520 -550 0 0 {name=l135 lab=ZP}
C {lab_pin.sym} 4520 -580 0 0 {name=l136 lab=VDDA}
T {one cascode for all bits} 4560 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -360 0 0 {name=MSTEP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4520 -390 0 0 {name=l137 lab=ZP}
C {lab_pin.sym} 4480 -360 0 0 {name=l138 lab=STEP}
C {lab_pin.sym} 4520 -330 0 0 {name=l139 lab=RAMP}
C {lab_pin.sym} 4520 -360 0 0 {name=l140 lab=VSS}
T {STEP steers the packet onto RAMP} 4560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -140 0 0 {name=MPDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4520 -170 0 0 {name=l141 lab=ZP}
C {lab_pin.sym} 4480 -140 0 0 {name=l142 lab=STEP}
C {lab_pin.sym} 4520 -110 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 4520 -140 0 0 {name=l144 lab=VDDA}
T {otherwise to VSS} 4560 -190 0 0 0.2 0.2 {}
T {TO0: 1 unit} 4850 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -580 0 0 {name=MTO0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4820 -610 0 0 {name=l149 lab=PO0}
C {lab_pin.sym} 4780 -580 0 0 {name=l150 lab=TOB0}
C {lab_pin.sym} 4820 -550 0 0 {name=l151 lab=WP}
C {lab_pin.sym} 4820 -580 0 0 {name=l152 lab=VDDA}
T {PMOS bit switch} 4860 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -360 0 0 {name=MIP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4820 -390 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 4780 -360 0 0 {name=l154 lab=TO0}
C {lab_pin.sym} 4820 -330 0 0 {name=l155 lab=TOB0}
C {lab_pin.sym} 4820 -360 0 0 {name=l156 lab=VDDA}
T {bit inverter} 4860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -140 0 0 {name=MIN0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4820 -170 0 0 {name=l157 lab=TOB0}
C {lab_pin.sym} 4780 -140 0 0 {name=l158 lab=TO0}
C {lab_pin.sym} 4820 -110 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 4820 -140 0 0 {name=l160 lab=VSS}
T {TO1: 2 units} 5150 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -580 0 0 {name=MTO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5120 -610 0 0 {name=l165 lab=PO1}
C {lab_pin.sym} 5080 -580 0 0 {name=l166 lab=TOB1}
C {lab_pin.sym} 5120 -550 0 0 {name=l167 lab=WP}
C {lab_pin.sym} 5120 -580 0 0 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -360 0 0 {name=MIP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5120 -390 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 5080 -360 0 0 {name=l170 lab=TO1}
C {lab_pin.sym} 5120 -330 0 0 {name=l171 lab=TOB1}
C {lab_pin.sym} 5120 -360 0 0 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -140 0 0 {name=MIN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5120 -170 0 0 {name=l173 lab=TOB1}
C {lab_pin.sym} 5080 -140 0 0 {name=l174 lab=TO1}
C {lab_pin.sym} 5120 -110 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 5120 -140 0 0 {name=l176 lab=VSS}
T {TO2: 4 units} 5450 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -580 0 0 {name=MTO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5420 -610 0 0 {name=l181 lab=PO2}
C {lab_pin.sym} 5380 -580 0 0 {name=l182 lab=TOB2}
C {lab_pin.sym} 5420 -550 0 0 {name=l183 lab=WP}
C {lab_pin.sym} 5420 -580 0 0 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -360 0 0 {name=MIP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5420 -390 0 0 {name=l185 lab=VDDA}
C {lab_pin.sym} 5380 -360 0 0 {name=l186 lab=TO2}
C {lab_pin.sym} 5420 -330 0 0 {name=l187 lab=TOB2}
C {lab_pin.sym} 5420 -360 0 0 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -140 0 0 {name=MIN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5420 -170 0 0 {name=l189 lab=TOB2}
C {lab_pin.sym} 5380 -140 0 0 {name=l190 lab=TO2}
C {lab_pin.sym} 5420 -110 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 5420 -140 0 0 {name=l192 lab=VSS}
T {TO3: 8 units} 5750 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -580 0 0 {name=MTO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5720 -610 0 0 {name=l197 lab=PO3}
C {lab_pin.sym} 5680 -580 0 0 {name=l198 lab=TOB3}
C {lab_pin.sym} 5720 -550 0 0 {name=l199 lab=WP}
C {lab_pin.sym} 5720 -580 0 0 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -360 0 0 {name=MIP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5720 -390 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 5680 -360 0 0 {name=l202 lab=TO3}
C {lab_pin.sym} 5720 -330 0 0 {name=l203 lab=TOB3}
C {lab_pin.sym} 5720 -360 0 0 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -140 0 0 {name=MIN3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5720 -170 0 0 {name=l205 lab=TOB3}
C {lab_pin.sym} 5680 -140 0 0 {name=l206 lab=TO3}
C {lab_pin.sym} 5720 -110 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 5720 -140 0 0 {name=l208 lab=VSS}
T {TO4: 16 units} 6050 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -580 0 0 {name=MTO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6020 -610 0 0 {name=l213 lab=PO4}
C {lab_pin.sym} 5980 -580 0 0 {name=l214 lab=TOB4}
C {lab_pin.sym} 6020 -550 0 0 {name=l215 lab=WP}
C {lab_pin.sym} 6020 -580 0 0 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -360 0 0 {name=MIP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6020 -390 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} 5980 -360 0 0 {name=l218 lab=TO4}
C {lab_pin.sym} 6020 -330 0 0 {name=l219 lab=TOB4}
C {lab_pin.sym} 6020 -360 0 0 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -140 0 0 {name=MIN4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6020 -170 0 0 {name=l221 lab=TOB4}
C {lab_pin.sym} 5980 -140 0 0 {name=l222 lab=TO4}
C {lab_pin.sym} 6020 -110 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 6020 -140 0 0 {name=l224 lab=VSS}
T {rest level V_A: two NMOS V_GS} 6350 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -800 0 0 {name=MPK l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6320 -830 0 0 {name=l225 lab=VDDA}
C {lab_pin.sym} 6280 -800 0 0 {name=l226 lab=PK}
C {lab_pin.sym} 6320 -770 0 0 {name=l227 lab=PK}
C {lab_pin.sym} 6320 -800 0 0 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -580 0 0 {name=MPA l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6320 -610 0 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 6280 -580 0 0 {name=l230 lab=PK}
C {lab_pin.sym} 6320 -550 0 0 {name=l231 lab=VGA}
C {lab_pin.sym} 6320 -580 0 0 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -360 0 0 {name=MGA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6320 -390 0 0 {name=l233 lab=VGA}
C {lab_pin.sym} 6280 -360 0 0 {name=l234 lab=VGA}
C {lab_pin.sym} 6320 -330 0 0 {name=l235 lab=QA}
C {lab_pin.sym} 6320 -360 0 0 {name=l236 lab=VSS}
T {follower replica} 6360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -140 0 0 {name=MQ2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6320 -170 0 0 {name=l237 lab=QA}
C {lab_pin.sym} 6280 -140 0 0 {name=l238 lab=QA}
C {lab_pin.sym} 6320 -110 0 0 {name=l239 lab=QB}
C {lab_pin.sym} 6320 -140 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 80 0 0 {name=MQ1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6320 50 0 0 {name=l241 lab=QB}
C {lab_pin.sym} 6280 80 0 0 {name=l242 lab=QB}
C {lab_pin.sym} 6320 110 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 6320 80 0 0 {name=l244 lab=VSS}
T {follower, 5x the replica} 6650 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -800 0 0 {name=MF l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 6620 -830 0 0 {name=l245 lab=VDDA}
C {lab_pin.sym} 6580 -800 0 0 {name=l246 lab=VGA}
C {lab_pin.sym} 6620 -770 0 0 {name=l247 lab=VA}
C {lab_pin.sym} 6620 -800 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -580 0 0 {name=MRR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 6620 -610 0 0 {name=l249 lab=VA}
C {lab_pin.sym} 6580 -580 0 0 {name=l250 lab=RRST}
C {lab_pin.sym} 6620 -550 0 0 {name=l251 lab=RAMP}
C {lab_pin.sym} 6620 -580 0 0 {name=l252 lab=VSS}
T {RRST holds RAMP at V_A} 6660 -630 0 0 0.2 0.2 {}
T {power-down clamps} 6950 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -800 0 0 {name=MPDF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6920 -830 0 0 {name=l253 lab=VGA}
C {lab_pin.sym} 6880 -800 0 0 {name=l254 lab=PD}
C {lab_pin.sym} 6920 -770 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 6920 -800 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -580 0 0 {name=MPDS l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6920 -610 0 0 {name=l257 lab=NG}
C {lab_pin.sym} 6880 -580 0 0 {name=l258 lab=PD}
C {lab_pin.sym} 6920 -550 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 6920 -580 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -360 0 0 {name=MPDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6920 -390 0 0 {name=l261 lab=VDDA}
C {lab_pin.sym} 6880 -360 0 0 {name=l262 lab=PD}
C {lab_pin.sym} 6920 -330 0 0 {name=l263 lab=PDB}
C {lab_pin.sym} 6920 -360 0 0 {name=l264 lab=VDDA}
T {PD inverter for the wake-up kicks} 6960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -140 0 0 {name=MPDN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6920 -170 0 0 {name=l265 lab=PDB}
C {lab_pin.sym} 6880 -140 0 0 {name=l266 lab=PD}
C {lab_pin.sym} 6920 -110 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 6920 -140 0 0 {name=l268 lab=VSS}
T {wire loads} 0 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW0 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l269 lab=RAMP}
C {lab_pin.sym} 0 1530 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 1500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 1470 0 0 {name=l271 lab=XD}
C {lab_pin.sym} 80 1530 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 1470 0 0 {name=l273 lab=VCP}
C {lab_pin.sym} 160 1530 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1500 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l275 lab=PG}
C {lab_pin.sym} 240 1530 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1500 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l277 lab=NG}
C {lab_pin.sym} 320 1530 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l279 lab=XS}
C {lab_pin.sym} 400 1530 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1500 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 1470 0 0 {name=l281 lab=YS}
C {lab_pin.sym} 480 1530 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1500 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 1470 0 0 {name=l283 lab=WP}
C {lab_pin.sym} 560 1530 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1500 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1470 0 0 {name=l285 lab=ZP}
C {lab_pin.sym} 640 1530 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1500 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l287 lab=VA}
C {lab_pin.sym} 720 1530 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l289 lab=IBR}
C {lab_pin.sym} 800 1530 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1500 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l291 lab=VCN}
C {lab_pin.sym} 880 1530 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1500 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1470 0 0 {name=l293 lab=ND}
C {lab_pin.sym} 960 1530 0 0 {name=l294 lab=VSS}
T {C_RAMP 9.6 pF: ten MIM units, sized so that the whole
channel trims near TS = 32 at tt} 3000 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1500 0 0 {name=CR model=cap_cmim w=25.35e-6 l=25.35e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 0 {name=lcr1 lab=RAMP}
C {lab_pin.sym} 3000 1530 0 0 {name=lcr2 lab=VSS}
T {wake-up kicks: PDB's rising edge lifts IBR, NG and VCN
most of the way at once, so the mirrors skip their slewing} 3300 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 1500 0 0 {name=CK0 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 1470 0 0 {name=lck0a lab=IBR}
C {lab_pin.sym} 3300 1530 0 0 {name=lck0b lab=PDB}
C {sg13g2_pr/cap_cmim.sym} 3500 1500 0 0 {name=CK1 model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1470 0 0 {name=lck1a lab=NG}
C {lab_pin.sym} 3500 1530 0 0 {name=lck1b lab=PDB}
C {sg13g2_pr/cap_cmim.sym} 3700 1500 0 0 {name=CK2 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 1470 0 0 {name=lck2a lab=VCN}
C {lab_pin.sym} 3700 1530 0 0 {name=lck2b lab=PDB}
T {TO0: 1 stack of five} 4860 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1800 0 0 {name=MPO0_1 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4820 1770 0 0 {name=lpo0 lab=VDDA}
C {lab_pin.sym} 4780 1800 0 0 {name=lpo1 lab=PG}
C {lab_pin.sym} 4820 1830 0 0 {name=lpo2 lab=PO0S1}
C {lab_pin.sym} 4820 1800 0 0 {name=lpo3 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 2000 0 0 {name=MPO0_2 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4820 1970 0 0 {name=lpo4 lab=PO0S1}
C {lab_pin.sym} 4780 2000 0 0 {name=lpo5 lab=PG}
C {lab_pin.sym} 4820 2030 0 0 {name=lpo6 lab=PO0S2}
C {lab_pin.sym} 4820 2000 0 0 {name=lpo7 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 2200 0 0 {name=MPO0_3 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4820 2170 0 0 {name=lpo8 lab=PO0S2}
C {lab_pin.sym} 4780 2200 0 0 {name=lpo9 lab=PG}
C {lab_pin.sym} 4820 2230 0 0 {name=lpo10 lab=PO0S3}
C {lab_pin.sym} 4820 2200 0 0 {name=lpo11 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 2400 0 0 {name=MPO0_4 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4820 2370 0 0 {name=lpo12 lab=PO0S3}
C {lab_pin.sym} 4780 2400 0 0 {name=lpo13 lab=PG}
C {lab_pin.sym} 4820 2430 0 0 {name=lpo14 lab=PO0S4}
C {lab_pin.sym} 4820 2400 0 0 {name=lpo15 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 2600 0 0 {name=MPO0_5 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4820 2570 0 0 {name=lpo16 lab=PO0S4}
C {lab_pin.sym} 4780 2600 0 0 {name=lpo17 lab=PG}
C {lab_pin.sym} 4820 2630 0 0 {name=lpo18 lab=PO0}
C {lab_pin.sym} 4820 2600 0 0 {name=lpo19 lab=VDDA}
T {TO1: 2 stacks of five} 5160 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 1800 0 0 {name=MPO1_1 l=7.5u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5120 1770 0 0 {name=lpo20 lab=VDDA}
C {lab_pin.sym} 5080 1800 0 0 {name=lpo21 lab=PG}
C {lab_pin.sym} 5120 1830 0 0 {name=lpo22 lab=PO1S1}
C {lab_pin.sym} 5120 1800 0 0 {name=lpo23 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 2000 0 0 {name=MPO1_2 l=7.5u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5120 1970 0 0 {name=lpo24 lab=PO1S1}
C {lab_pin.sym} 5080 2000 0 0 {name=lpo25 lab=PG}
C {lab_pin.sym} 5120 2030 0 0 {name=lpo26 lab=PO1S2}
C {lab_pin.sym} 5120 2000 0 0 {name=lpo27 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 2200 0 0 {name=MPO1_3 l=7.5u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5120 2170 0 0 {name=lpo28 lab=PO1S2}
C {lab_pin.sym} 5080 2200 0 0 {name=lpo29 lab=PG}
C {lab_pin.sym} 5120 2230 0 0 {name=lpo30 lab=PO1S3}
C {lab_pin.sym} 5120 2200 0 0 {name=lpo31 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 2400 0 0 {name=MPO1_4 l=7.5u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5120 2370 0 0 {name=lpo32 lab=PO1S3}
C {lab_pin.sym} 5080 2400 0 0 {name=lpo33 lab=PG}
C {lab_pin.sym} 5120 2430 0 0 {name=lpo34 lab=PO1S4}
C {lab_pin.sym} 5120 2400 0 0 {name=lpo35 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 2600 0 0 {name=MPO1_5 l=7.5u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5120 2570 0 0 {name=lpo36 lab=PO1S4}
C {lab_pin.sym} 5080 2600 0 0 {name=lpo37 lab=PG}
C {lab_pin.sym} 5120 2630 0 0 {name=lpo38 lab=PO1}
C {lab_pin.sym} 5120 2600 0 0 {name=lpo39 lab=VDDA}
T {TO2: 4 stacks of five} 5460 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 1800 0 0 {name=MPO2_1 l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5420 1770 0 0 {name=lpo40 lab=VDDA}
C {lab_pin.sym} 5380 1800 0 0 {name=lpo41 lab=PG}
C {lab_pin.sym} 5420 1830 0 0 {name=lpo42 lab=PO2S1}
C {lab_pin.sym} 5420 1800 0 0 {name=lpo43 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 2000 0 0 {name=MPO2_2 l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5420 1970 0 0 {name=lpo44 lab=PO2S1}
C {lab_pin.sym} 5380 2000 0 0 {name=lpo45 lab=PG}
C {lab_pin.sym} 5420 2030 0 0 {name=lpo46 lab=PO2S2}
C {lab_pin.sym} 5420 2000 0 0 {name=lpo47 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 2200 0 0 {name=MPO2_3 l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5420 2170 0 0 {name=lpo48 lab=PO2S2}
C {lab_pin.sym} 5380 2200 0 0 {name=lpo49 lab=PG}
C {lab_pin.sym} 5420 2230 0 0 {name=lpo50 lab=PO2S3}
C {lab_pin.sym} 5420 2200 0 0 {name=lpo51 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 2400 0 0 {name=MPO2_4 l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5420 2370 0 0 {name=lpo52 lab=PO2S3}
C {lab_pin.sym} 5380 2400 0 0 {name=lpo53 lab=PG}
C {lab_pin.sym} 5420 2430 0 0 {name=lpo54 lab=PO2S4}
C {lab_pin.sym} 5420 2400 0 0 {name=lpo55 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 2600 0 0 {name=MPO2_5 l=7.5u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5420 2570 0 0 {name=lpo56 lab=PO2S4}
C {lab_pin.sym} 5380 2600 0 0 {name=lpo57 lab=PG}
C {lab_pin.sym} 5420 2630 0 0 {name=lpo58 lab=PO2}
C {lab_pin.sym} 5420 2600 0 0 {name=lpo59 lab=VDDA}
T {TO3: 3 stacks of five and one unit} 5760 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 1800 0 0 {name=MPO3_1 l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 1770 0 0 {name=lpo60 lab=VDDA}
C {lab_pin.sym} 5680 1800 0 0 {name=lpo61 lab=PG}
C {lab_pin.sym} 5720 1830 0 0 {name=lpo62 lab=PO3S1}
C {lab_pin.sym} 5720 1800 0 0 {name=lpo63 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 2000 0 0 {name=MPO3_2 l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 1970 0 0 {name=lpo64 lab=PO3S1}
C {lab_pin.sym} 5680 2000 0 0 {name=lpo65 lab=PG}
C {lab_pin.sym} 5720 2030 0 0 {name=lpo66 lab=PO3S2}
C {lab_pin.sym} 5720 2000 0 0 {name=lpo67 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 2200 0 0 {name=MPO3_3 l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 2170 0 0 {name=lpo68 lab=PO3S2}
C {lab_pin.sym} 5680 2200 0 0 {name=lpo69 lab=PG}
C {lab_pin.sym} 5720 2230 0 0 {name=lpo70 lab=PO3S3}
C {lab_pin.sym} 5720 2200 0 0 {name=lpo71 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 2400 0 0 {name=MPO3_4 l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 2370 0 0 {name=lpo72 lab=PO3S3}
C {lab_pin.sym} 5680 2400 0 0 {name=lpo73 lab=PG}
C {lab_pin.sym} 5720 2430 0 0 {name=lpo74 lab=PO3S4}
C {lab_pin.sym} 5720 2400 0 0 {name=lpo75 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 2600 0 0 {name=MPO3_5 l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 2570 0 0 {name=lpo76 lab=PO3S4}
C {lab_pin.sym} 5680 2600 0 0 {name=lpo77 lab=PG}
C {lab_pin.sym} 5720 2630 0 0 {name=lpo78 lab=PO3}
C {lab_pin.sym} 5720 2600 0 0 {name=lpo79 lab=VDDA}
T {TO4: 1 stack of five and three units} 6060 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 1800 0 0 {name=MPO4_1 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 1770 0 0 {name=lpo80 lab=VDDA}
C {lab_pin.sym} 5980 1800 0 0 {name=lpo81 lab=PG}
C {lab_pin.sym} 6020 1830 0 0 {name=lpo82 lab=PO4S1}
C {lab_pin.sym} 6020 1800 0 0 {name=lpo83 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 2000 0 0 {name=MPO4_2 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 1970 0 0 {name=lpo84 lab=PO4S1}
C {lab_pin.sym} 5980 2000 0 0 {name=lpo85 lab=PG}
C {lab_pin.sym} 6020 2030 0 0 {name=lpo86 lab=PO4S2}
C {lab_pin.sym} 6020 2000 0 0 {name=lpo87 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 2200 0 0 {name=MPO4_3 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 2170 0 0 {name=lpo88 lab=PO4S2}
C {lab_pin.sym} 5980 2200 0 0 {name=lpo89 lab=PG}
C {lab_pin.sym} 6020 2230 0 0 {name=lpo90 lab=PO4S3}
C {lab_pin.sym} 6020 2200 0 0 {name=lpo91 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 2400 0 0 {name=MPO4_4 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 2370 0 0 {name=lpo92 lab=PO4S3}
C {lab_pin.sym} 5980 2400 0 0 {name=lpo93 lab=PG}
C {lab_pin.sym} 6020 2430 0 0 {name=lpo94 lab=PO4S4}
C {lab_pin.sym} 6020 2400 0 0 {name=lpo95 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 2600 0 0 {name=MPO4_5 l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 2570 0 0 {name=lpo96 lab=PO4S4}
C {lab_pin.sym} 5980 2600 0 0 {name=lpo97 lab=PG}
C {lab_pin.sym} 6020 2630 0 0 {name=lpo98 lab=PO4}
C {lab_pin.sym} 6020 2600 0 0 {name=lpo99 lab=VDDA}
T {off bits steer to VSS: a stack that floats below an open
switch slowed every transient step by half} 4740 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 3000 0 0 {name=MDO0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4820 2970 0 0 {name=ldo0 lab=PO0}
C {lab_pin.sym} 4780 3000 0 0 {name=ldo1 lab=TO0}
C {lab_pin.sym} 4820 3030 0 0 {name=ldo2 lab=VSS}
C {lab_pin.sym} 4820 3000 0 0 {name=ldo3 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 3000 0 0 {name=MDO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5120 2970 0 0 {name=ldo4 lab=PO1}
C {lab_pin.sym} 5080 3000 0 0 {name=ldo5 lab=TO1}
C {lab_pin.sym} 5120 3030 0 0 {name=ldo6 lab=VSS}
C {lab_pin.sym} 5120 3000 0 0 {name=ldo7 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 3000 0 0 {name=MDO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5420 2970 0 0 {name=ldo8 lab=PO2}
C {lab_pin.sym} 5380 3000 0 0 {name=ldo9 lab=TO2}
C {lab_pin.sym} 5420 3030 0 0 {name=ldo10 lab=VSS}
C {lab_pin.sym} 5420 3000 0 0 {name=ldo11 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 3000 0 0 {name=MDO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 5720 2970 0 0 {name=ldo12 lab=PO3}
C {lab_pin.sym} 5680 3000 0 0 {name=ldo13 lab=TO3}
C {lab_pin.sym} 5720 3030 0 0 {name=ldo14 lab=VSS}
C {lab_pin.sym} 5720 3000 0 0 {name=ldo15 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 3000 0 0 {name=MDO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6020 2970 0 0 {name=ldo16 lab=PO4}
C {lab_pin.sym} 5980 3000 0 0 {name=ldo17 lab=TO4}
C {lab_pin.sym} 6020 3030 0 0 {name=ldo18 lab=VSS}
C {lab_pin.sym} 6020 3000 0 0 {name=ldo19 lab=VDDA}
T {whole units in the upper bits: a stack has five times a unit's gate for a fifth of
its current, and PG slewed for 5 us at wake-up with every bit in stacks} 4740 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 3300 0 0 {name=MPO3U l=7.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5720 3270 0 0 {name=lpu0 lab=VDDA}
C {lab_pin.sym} 5680 3300 0 0 {name=lpu1 lab=PG}
C {lab_pin.sym} 5720 3330 0 0 {name=lpu2 lab=PO3}
C {lab_pin.sym} 5720 3300 0 0 {name=lpu3 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 3300 0 0 {name=MPO4U l=7.5u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 6020 3270 0 0 {name=lpu4 lab=VDDA}
C {lab_pin.sym} 5980 3300 0 0 {name=lpu5 lab=PG}
C {lab_pin.sym} 6020 3330 0 0 {name=lpu6 lab=PO4}
C {lab_pin.sym} 6020 3300 0 0 {name=lpu7 lab=VDDA}
