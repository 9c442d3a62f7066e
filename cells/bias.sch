v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: 5 uA reference mirrored to the column load, ramp generator and comparator} -400 -800 0 0 0.4 0.4 {}
T {cascode replica, top of the input stack;
IBIAS goes to VDDA in power-down} 50 -260 0 0 0.2 0.2 {}
T {series switch: opens the
reference in power-down} 50 -40 0 0 0.2 0.2 {}
T {input diode, 10 units of 0.5 uA, 3 um by 12 um:
gm/I near 8 /V, 0.56 % sigma of IBR against MN1;
PMOS units 3 um by 6 um at gm/I near 7 /V, 0.5 %
against MP1, and small enough to wake in time} 50 180 0 0 0.2 0.2 {}
T {PDA inverter} -250 -260 0 0 0.2 0.2 {}
T {IBC: 5 uA} 350 180 0 0 0.2 0.2 {}
T {cascode} 350 -40 0 0 0.2 0.2 {}
T {2 uA to the PMOS input} 650 180 0 0 0.2 0.2 {}
T {cascode} 650 -40 0 0 0.2 0.2 {}
T {0.5 uA for the PMOS
cascode bias} 950 180 0 0 0.2 0.2 {}
T {cascode} 950 -40 0 0 0.2 0.2 {}
T {PMOS input, 4 units of 0.5 uA} 650 -700 0 0 0.2 0.2 {}
T {wide-swing: every unit sees
the same small V_SD, so the
outputs keep their room} 650 -480 0 0 0.2 0.2 {}
T {long device in triode
sets V_SD of the units} 950 -700 0 0 0.2 0.2 {}
T {cascode replica} 950 -480 0 0 0.2 0.2 {}
T {IBR: 2 uA, so the ramp's DAC units
run in strong inversion} 1250 -700 0 0 0.2 0.2 {}
T {cascode: IBR must not
move with VDDA (gain)} 1250 -480 0 0 0.2 0.2 {}
T {3 uA replica branch} 1550 -700 0 0 0.2 0.2 {}
T {cascode} 1550 -480 0 0 0.2 0.2 {}
T {replica of the column
cascode, W=8u L=1u} 1550 -260 0 0 0.2 0.2 {}
T {replica of the column sink,
W=4u L=4u at 3 uA} 1550 -40 0 0 0.2 0.2 {}
T {1.5 uA for VBC} 1850 -700 0 0 0.2 0.2 {}
T {cascode} 1850 -480 0 0 0.2 0.2 {}
T {column cascode at half
width and half current} 1850 -260 0 0 0.2 0.2 {}
T {in triode: holds the column
sink 0.36 V above VSS} 1850 -40 0 0 0.2 0.2 {}
T {power-down clamps:
NMOS gates to VSS} 2150 -260 0 0 0.2 0.2 {}
T {comparator diode and
PMOS gates to VDDA} 2150 -700 0 0 0.2 0.2 {}
T {wire loads} 0 580 0 0 0.2 0.2 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -330 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=PDA}
C {opin.sym} -300 -270 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=VBC}
C {iopin.sym} -380 -210 0 0 {name=p6 lab=IBR}
C {iopin.sym} -380 -180 0 0 {name=p7 lab=IBC}
C {iopin.sym} -380 -150 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MN0C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -250 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -220 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -190 0 0 {name=l3 lab=RT}
C {lab_pin.sym} 20 -220 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSW l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=RT}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PDAB}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=RB}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN0 l=12u w=3u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=RB}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=RB}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -220 0 0 {name=MPDI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 -250 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} -320 -220 0 0 {name=l14 lab=PDA}
C {lab_pin.sym} -280 -190 0 0 {name=l15 lab=PDAB}
C {lab_pin.sym} -280 -220 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MNDI l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 -30 0 0 {name=l17 lab=PDAB}
C {lab_pin.sym} -320 0 0 0 {name=l18 lab=PDA}
C {lab_pin.sym} -280 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MIC l=12u w=3u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=XC}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 320 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MICC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=IBC}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=XC}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MN1 l=12u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 190 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 620 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1C l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=MN2 l=12u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 920 190 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=RB}
C {lab_pin.sym} 920 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2C l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=VCP}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=X2}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -660 0 0 {name=MP0 l=6u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 -690 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 580 -660 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 620 -630 0 0 {name=l47 lab=SP0}
C {lab_pin.sym} 620 -660 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -440 0 0 {name=MP0C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -470 0 0 {name=l49 lab=SP0}
C {lab_pin.sym} 580 -440 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 620 -410 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 620 -440 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -660 0 0 {name=MPB2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -690 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 880 -660 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 920 -630 0 0 {name=l55 lab=SBP}
C {lab_pin.sym} 920 -660 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=MPB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -470 0 0 {name=l57 lab=SBP}
C {lab_pin.sym} 880 -440 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 920 -410 0 0 {name=l59 lab=VCP}
C {lab_pin.sym} 920 -440 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -660 0 0 {name=MP1 l=6u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 -690 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1180 -660 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 1220 -630 0 0 {name=l63 lab=SP1}
C {lab_pin.sym} 1220 -660 0 0 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=MP1C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -470 0 0 {name=l65 lab=SP1}
C {lab_pin.sym} 1180 -440 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 1220 -410 0 0 {name=l67 lab=IBR}
C {lab_pin.sym} 1220 -440 0 0 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -660 0 0 {name=MP2 l=6u w=3u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1520 -690 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1480 -660 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1520 -630 0 0 {name=l71 lab=SP2}
C {lab_pin.sym} 1520 -660 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -440 0 0 {name=MP2C l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1520 -470 0 0 {name=l73 lab=SP2}
C {lab_pin.sym} 1480 -440 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 1520 -410 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 1520 -440 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -220 0 0 {name=MRC l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1520 -250 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 1480 -220 0 0 {name=l78 lab=VBC}
C {lab_pin.sym} 1520 -190 0 0 {name=l79 lab=RS}
C {lab_pin.sym} 1520 -220 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MRS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 -30 0 0 {name=l81 lab=RS}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1520 30 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -660 0 0 {name=MP3 l=6u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1820 -690 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 1780 -660 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1820 -630 0 0 {name=l87 lab=SP3}
C {lab_pin.sym} 1820 -660 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -440 0 0 {name=MP3C l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1820 -470 0 0 {name=l89 lab=SP3}
C {lab_pin.sym} 1780 -440 0 0 {name=l90 lab=VCP}
C {lab_pin.sym} 1820 -410 0 0 {name=l91 lab=VBC}
C {lab_pin.sym} 1820 -440 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -220 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 -250 0 0 {name=l93 lab=VBC}
C {lab_pin.sym} 1780 -220 0 0 {name=l94 lab=VBC}
C {lab_pin.sym} 1820 -190 0 0 {name=l95 lab=SB}
C {lab_pin.sym} 1820 -220 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MB2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=SB}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=VBC}
C {lab_pin.sym} 1820 30 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -220 0 0 {name=MCL0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -250 0 0 {name=l101 lab=RB}
C {lab_pin.sym} 2080 -220 0 0 {name=l102 lab=PDA}
C {lab_pin.sym} 2120 -190 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 -220 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -220 0 0 {name=MCL1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 -250 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 2380 -220 0 0 {name=l106 lab=PDA}
C {lab_pin.sym} 2420 -190 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 -220 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -220 0 0 {name=MCL2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 -250 0 0 {name=l109 lab=VBC}
C {lab_pin.sym} 2680 -220 0 0 {name=l110 lab=PDA}
C {lab_pin.sym} 2720 -190 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2720 -220 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -220 0 0 {name=MCL3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 -250 0 0 {name=l113 lab=IBR}
C {lab_pin.sym} 2980 -220 0 0 {name=l114 lab=PDA}
C {lab_pin.sym} 3020 -190 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3020 -220 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -660 0 0 {name=MCL4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -690 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 2080 -660 0 0 {name=l118 lab=PDAB}
C {lab_pin.sym} 2120 -630 0 0 {name=l119 lab=IBC}
C {lab_pin.sym} 2120 -660 0 0 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -660 0 0 {name=MCL5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 -690 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 2380 -660 0 0 {name=l122 lab=PDAB}
C {lab_pin.sym} 2420 -630 0 0 {name=l123 lab=PB}
C {lab_pin.sym} 2420 -660 0 0 {name=l124 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l125 lab=RB}
C {lab_pin.sym} 0 690 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 660 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 630 0 0 {name=l127 lab=PB}
C {lab_pin.sym} 80 690 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 660 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 630 0 0 {name=l129 lab=VCP}
C {lab_pin.sym} 160 690 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 660 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l131 lab=IBR}
C {lab_pin.sym} 240 690 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 660 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l133 lab=VBN}
C {lab_pin.sym} 320 690 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 660 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=l135 lab=VBC}
C {lab_pin.sym} 400 690 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 660 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l137 lab=IBC}
C {lab_pin.sym} 480 690 0 0 {name=l138 lab=VSS}
T {wake-up kicks: RB and PB jump most of the way
on the PDA edge instead of slewing on 5 uA and 2 uA} 2400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 660 0 0 {name=CK0 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 630 0 0 {name=lck0a lab=RB}
C {lab_pin.sym} 2400 690 0 0 {name=lck0b lab=PDAB}
C {sg13g2_pr/cap_cmim.sym} 2600 660 0 0 {name=CK1 model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 630 0 0 {name=lck1a lab=PB}
C {lab_pin.sym} 2600 690 0 0 {name=lck1b lab=PDA}
