v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp generator: trimmed sink on RAMP, pedestal packet, rest level} -400 -960 0 0 0.4 0.4 {}
T {input diode, 93 DAC units;
IBR = 1 uA gives 10.8 nA a unit, which
puts the whole channel's tt trim near mid-code} 50 180 0 0 0.2 0.2 {}
T {16 units for the rest-level stack} 50 400 0 0 0.2 0.2 {}
T {124 fixed units} 350 180 0 0 0.2 0.2 {}
T {TS0: 1 unit} 650 620 0 0 0.2 0.2 {}
T {bit switch: gate sees
VDDA, L = 0.6 um} 650 400 0 0 0.2 0.2 {}
T {TS1: 2 units} 950 620 0 0 0.2 0.2 {}
T {TS2: 4 units} 1250 620 0 0 0.2 0.2 {}
T {TS3: 8 units} 1550 620 0 0 0.2 0.2 {}
T {TS4: 16 units} 1850 620 0 0 0.2 0.2 {}
T {TS5: 32 units} 2150 620 0 0 0.2 0.2 {}
T {DAC cascode, gate on the
rest-level stack: holds XD
near V(IBR) for the units} 350 -40 0 0 0.2 0.2 {}
T {trimmed reference,
20 units of I_T / 20; every PMOS unit
on PG is 1 um by 4 um for matching} 950 -700 0 0 0.2 0.2 {}
T {stacked diode sets VCP:
every PMOS unit then sees
the V_SD of MPT} 950 -480 0 0 0.2 0.2 {}
T {10 units to the sink input} 1250 -700 0 0 0.2 0.2 {}
T {cascode, half of MPTC} 1250 -480 0 0 0.2 0.2 {}
T {cascode replica} 1250 -260 0 0 0.2 0.2 {}
T {21 sink units: I_RAMP =
I_T x 10/20 x 20/21, so one
pedestal unit is 0.105 I_RAMP} 1250 -40 0 0 0.2 0.2 {}
T {sink, 20 units;
2 um by 4 um each, for the
ramp's 1/f noise} 1550 -40 0 0 0.2 0.2 {}
T {sink cascode} 1550 -260 0 0 0.2 0.2 {}
T {RUN steers the sink
onto RAMP; L = 0.6 um} 1850 -260 0 0 0.2 0.2 {}
T {otherwise into VA: YS stays
at the RAMP level, and the
follower gets its bias} 1850 -40 0 0 0.2 0.2 {}
T {RUN inverter} 3950 -40 0 0 0.2 0.2 {}
T {fixed 0.02 I_RAMP:
unit width, 5.25x length} 2150 -700 0 0 0.2 0.2 {}
T {TO0: 1 unit} 2450 -700 0 0 0.2 0.2 {}
T {PMOS bit switch: an NMOS
would not pass the 2.3 V at WP} 2450 -480 0 0 0.2 0.2 {}
T {bit inverter} 2450 -40 0 0 0.2 0.2 {}
T {TO1: 2 units} 2750 -700 0 0 0.2 0.2 {}
T {TO2: 4 units} 3050 -700 0 0 0.2 0.2 {}
T {TO3: 8 units} 3350 -700 0 0 0.2 0.2 {}
T {TO4: 16 units} 3650 -700 0 0 0.2 0.2 {}
T {one cascode for all bits:
the charge ZP takes at STEP
must not depend on TO} 2150 -480 0 0 0.2 0.2 {}
T {STEP steers the packet
onto RAMP; L = 0.6 um} 2150 -260 0 0 0.2 0.2 {}
T {otherwise to VSS; ZP then
rests near the RAMP level} 2150 -40 0 0 0.2 0.2 {}
T {182 nA into the stack} 350 -700 0 0 0.2 0.2 {}
T {follower replica} 350 -480 0 0 0.2 0.2 {}
T {two diodes set V_A} 50 -260 0 0 0.2 0.2 {}
T {follower, 5x the replica
for the dumped 0.84 uA} 650 -480 0 0 0.2 0.2 {}
T {RRST holds RAMP at V_A;
L = 0.6 um} 1850 180 0 0 0.2 0.2 {}
T {V_A is two NMOS V_GS: 1.27 V at ff_hot, 1.47 V at tt, 1.61 V at ss_cold. It follows the sink's own V_GS,
and a full 1088 T ramp ends 0.26 V or more above the level where the sink loses 0.1 % (0.58 to 0.78 V).
A higher V_A would not pass the RRST switch at ss_cold.} -400 -860 0 0 0.25 0.25 {}
T {C_RAMP 10 pF:
ten units of C_R} 2130 180 0 0 0.2 0.2 {}
T {wire loads} 0 1020 0 0 0.2 0.2 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -380 -330 0 0 {name=p2 lab=IBR}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=RRST}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=STEP}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=RUN}
C {ipin.sym} -380 180 0 0 {name=p19 lab=PD}
C {ipin.sym} -380 -210 0 0 {name=p6 lab=TS5}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=TS4}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=TS3}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=TS2}
C {ipin.sym} -380 -90 0 0 {name=p10 lab=TS1}
C {ipin.sym} -380 -60 0 0 {name=p11 lab=TS0}
C {ipin.sym} -380 -30 0 0 {name=p12 lab=TO4}
C {ipin.sym} -380 0 0 0 {name=p13 lab=TO3}
C {ipin.sym} -380 30 0 0 {name=p14 lab=TO2}
C {ipin.sym} -380 60 0 0 {name=p15 lab=TO1}
C {ipin.sym} -380 90 0 0 {name=p16 lab=TO0}
C {iopin.sym} -380 120 0 0 {name=p17 lab=RAMP}
C {iopin.sym} -380 150 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNB l=2u w=0.5u ng=1 m=93 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 190 0 0 {name=l1 lab=IBR}
C {lab_pin.sym} -20 220 0 0 {name=l2 lab=IBR}
C {lab_pin.sym} 20 250 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MK l=2u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 410 0 0 {name=l5 lab=PK}
C {lab_pin.sym} -20 440 0 0 {name=l6 lab=IBR}
C {lab_pin.sym} 20 470 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MDF l=2u w=0.5u ng=1 m=124 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 190 0 0 {name=l9 lab=XD}
C {lab_pin.sym} 280 220 0 0 {name=l10 lab=IBR}
C {lab_pin.sym} 320 250 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=MD0 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 630 0 0 {name=l13 lab=DT0}
C {lab_pin.sym} 580 660 0 0 {name=l14 lab=IBR}
C {lab_pin.sym} 620 690 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 660 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MS0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 410 0 0 {name=l17 lab=XD}
C {lab_pin.sym} 580 440 0 0 {name=l18 lab=TS0}
C {lab_pin.sym} 620 470 0 0 {name=l19 lab=DT0}
C {lab_pin.sym} 620 440 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 660 0 0 {name=MD1 l=2u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 630 0 0 {name=l21 lab=DT1}
C {lab_pin.sym} 880 660 0 0 {name=l22 lab=IBR}
C {lab_pin.sym} 920 690 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 440 0 0 {name=MS1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 410 0 0 {name=l25 lab=XD}
C {lab_pin.sym} 880 440 0 0 {name=l26 lab=TS1}
C {lab_pin.sym} 920 470 0 0 {name=l27 lab=DT1}
C {lab_pin.sym} 920 440 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=MD2 l=2u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 630 0 0 {name=l29 lab=DT2}
C {lab_pin.sym} 1180 660 0 0 {name=l30 lab=IBR}
C {lab_pin.sym} 1220 690 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=MS2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 410 0 0 {name=l33 lab=XD}
C {lab_pin.sym} 1180 440 0 0 {name=l34 lab=TS2}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=DT2}
C {lab_pin.sym} 1220 440 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=MD3 l=2u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 630 0 0 {name=l37 lab=DT3}
C {lab_pin.sym} 1480 660 0 0 {name=l38 lab=IBR}
C {lab_pin.sym} 1520 690 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=MS3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 410 0 0 {name=l41 lab=XD}
C {lab_pin.sym} 1480 440 0 0 {name=l42 lab=TS3}
C {lab_pin.sym} 1520 470 0 0 {name=l43 lab=DT3}
C {lab_pin.sym} 1520 440 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MD4 l=2u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 630 0 0 {name=l45 lab=DT4}
C {lab_pin.sym} 1780 660 0 0 {name=l46 lab=IBR}
C {lab_pin.sym} 1820 690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 660 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MS4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 410 0 0 {name=l49 lab=XD}
C {lab_pin.sym} 1780 440 0 0 {name=l50 lab=TS4}
C {lab_pin.sym} 1820 470 0 0 {name=l51 lab=DT4}
C {lab_pin.sym} 1820 440 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=MD5 l=2u w=0.5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 630 0 0 {name=l53 lab=DT5}
C {lab_pin.sym} 2080 660 0 0 {name=l54 lab=IBR}
C {lab_pin.sym} 2120 690 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=MS5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 410 0 0 {name=l57 lab=XD}
C {lab_pin.sym} 2080 440 0 0 {name=l58 lab=TS5}
C {lab_pin.sym} 2120 470 0 0 {name=l59 lab=DT5}
C {lab_pin.sym} 2120 440 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l61 lab=VCP}
C {lab_pin.sym} 280 0 0 0 {name=l62 lab=QA}
C {lab_pin.sym} 320 30 0 0 {name=l63 lab=XD}
C {lab_pin.sym} 320 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -660 0 0 {name=MPT l=4u w=1u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -690 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 880 -660 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 920 -630 0 0 {name=l67 lab=PG}
C {lab_pin.sym} 920 -660 0 0 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=MPTC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -470 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 880 -440 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 920 -410 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 920 -440 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -660 0 0 {name=MPS l=4u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -690 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 1180 -660 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 1220 -630 0 0 {name=l75 lab=PS}
C {lab_pin.sym} 1220 -660 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=MPSC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -470 0 0 {name=l77 lab=PS}
C {lab_pin.sym} 1180 -440 0 0 {name=l78 lab=VCP}
C {lab_pin.sym} 1220 -410 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} 1220 -440 0 0 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -220 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -250 0 0 {name=l81 lab=VCN}
C {lab_pin.sym} 1180 -220 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 1220 -190 0 0 {name=l83 lab=NS}
C {lab_pin.sym} 1220 -220 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNS l=4u w=2u ng=1 m=21 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=NS}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=NS}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MSK l=4u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -30 0 0 {name=l89 lab=XS}
C {lab_pin.sym} 1480 0 0 0 {name=l90 lab=NS}
C {lab_pin.sym} 1520 30 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -220 0 0 {name=MSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -250 0 0 {name=l93 lab=YS}
C {lab_pin.sym} 1480 -220 0 0 {name=l94 lab=VCN}
C {lab_pin.sym} 1520 -190 0 0 {name=l95 lab=XS}
C {lab_pin.sym} 1520 -220 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -220 0 0 {name=MRUN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -250 0 0 {name=l97 lab=RAMP}
C {lab_pin.sym} 1780 -220 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 1820 -190 0 0 {name=l99 lab=YS}
C {lab_pin.sym} 1820 -220 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MDUMP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -30 0 0 {name=l101 lab=VA}
C {lab_pin.sym} 1780 0 0 0 {name=l102 lab=RUNB}
C {lab_pin.sym} 1820 30 0 0 {name=l103 lab=YS}
C {lab_pin.sym} 1820 0 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MRIP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3920 -30 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 3880 0 0 0 {name=l106 lab=RUN}
C {lab_pin.sym} 3920 30 0 0 {name=l107 lab=RUNB}
C {lab_pin.sym} 3920 0 0 0 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 220 0 0 {name=MRIN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3920 190 0 0 {name=l109 lab=RUNB}
C {lab_pin.sym} 3880 220 0 0 {name=l110 lab=RUN}
C {lab_pin.sym} 3920 250 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3920 220 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -660 0 0 {name=MPF l=21u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -690 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 2080 -660 0 0 {name=l114 lab=PG}
C {lab_pin.sym} 2120 -630 0 0 {name=l115 lab=WP}
C {lab_pin.sym} 2120 -660 0 0 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -660 0 0 {name=MPO0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -690 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 2380 -660 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 2420 -630 0 0 {name=l119 lab=PO0}
C {lab_pin.sym} 2420 -660 0 0 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -440 0 0 {name=MTO0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 -470 0 0 {name=l121 lab=PO0}
C {lab_pin.sym} 2380 -440 0 0 {name=l122 lab=TOB0}
C {lab_pin.sym} 2420 -410 0 0 {name=l123 lab=WP}
C {lab_pin.sym} 2420 -440 0 0 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MIP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 -30 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l126 lab=TO0}
C {lab_pin.sym} 2420 30 0 0 {name=l127 lab=TOB0}
C {lab_pin.sym} 2420 0 0 0 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 220 0 0 {name=MIN0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 190 0 0 {name=l129 lab=TOB0}
C {lab_pin.sym} 2380 220 0 0 {name=l130 lab=TO0}
C {lab_pin.sym} 2420 250 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 220 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -660 0 0 {name=MPO1 l=4u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 -690 0 0 {name=l133 lab=VDDA}
C {lab_pin.sym} 2680 -660 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 2720 -630 0 0 {name=l135 lab=PO1}
C {lab_pin.sym} 2720 -660 0 0 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -440 0 0 {name=MTO1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 -470 0 0 {name=l137 lab=PO1}
C {lab_pin.sym} 2680 -440 0 0 {name=l138 lab=TOB1}
C {lab_pin.sym} 2720 -410 0 0 {name=l139 lab=WP}
C {lab_pin.sym} 2720 -440 0 0 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MIP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 -30 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 2680 0 0 0 {name=l142 lab=TO1}
C {lab_pin.sym} 2720 30 0 0 {name=l143 lab=TOB1}
C {lab_pin.sym} 2720 0 0 0 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 220 0 0 {name=MIN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 190 0 0 {name=l145 lab=TOB1}
C {lab_pin.sym} 2680 220 0 0 {name=l146 lab=TO1}
C {lab_pin.sym} 2720 250 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2720 220 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -660 0 0 {name=MPO2 l=4u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 -690 0 0 {name=l149 lab=VDDA}
C {lab_pin.sym} 2980 -660 0 0 {name=l150 lab=PG}
C {lab_pin.sym} 3020 -630 0 0 {name=l151 lab=PO2}
C {lab_pin.sym} 3020 -660 0 0 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -440 0 0 {name=MTO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 -470 0 0 {name=l153 lab=PO2}
C {lab_pin.sym} 2980 -440 0 0 {name=l154 lab=TOB2}
C {lab_pin.sym} 3020 -410 0 0 {name=l155 lab=WP}
C {lab_pin.sym} 3020 -440 0 0 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MIP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 -30 0 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 2980 0 0 0 {name=l158 lab=TO2}
C {lab_pin.sym} 3020 30 0 0 {name=l159 lab=TOB2}
C {lab_pin.sym} 3020 0 0 0 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 220 0 0 {name=MIN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 190 0 0 {name=l161 lab=TOB2}
C {lab_pin.sym} 2980 220 0 0 {name=l162 lab=TO2}
C {lab_pin.sym} 3020 250 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 220 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -660 0 0 {name=MPO3 l=4u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3320 -690 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 3280 -660 0 0 {name=l166 lab=PG}
C {lab_pin.sym} 3320 -630 0 0 {name=l167 lab=PO3}
C {lab_pin.sym} 3320 -660 0 0 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -440 0 0 {name=MTO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 -470 0 0 {name=l169 lab=PO3}
C {lab_pin.sym} 3280 -440 0 0 {name=l170 lab=TOB3}
C {lab_pin.sym} 3320 -410 0 0 {name=l171 lab=WP}
C {lab_pin.sym} 3320 -440 0 0 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MIP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 -30 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 3280 0 0 0 {name=l174 lab=TO3}
C {lab_pin.sym} 3320 30 0 0 {name=l175 lab=TOB3}
C {lab_pin.sym} 3320 0 0 0 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 220 0 0 {name=MIN3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 190 0 0 {name=l177 lab=TOB3}
C {lab_pin.sym} 3280 220 0 0 {name=l178 lab=TO3}
C {lab_pin.sym} 3320 250 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 3320 220 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -660 0 0 {name=MPO4 l=4u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -690 0 0 {name=l181 lab=VDDA}
C {lab_pin.sym} 3580 -660 0 0 {name=l182 lab=PG}
C {lab_pin.sym} 3620 -630 0 0 {name=l183 lab=PO4}
C {lab_pin.sym} 3620 -660 0 0 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -440 0 0 {name=MTO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 -470 0 0 {name=l185 lab=PO4}
C {lab_pin.sym} 3580 -440 0 0 {name=l186 lab=TOB4}
C {lab_pin.sym} 3620 -410 0 0 {name=l187 lab=WP}
C {lab_pin.sym} 3620 -440 0 0 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MIP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 -30 0 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 3580 0 0 0 {name=l190 lab=TO4}
C {lab_pin.sym} 3620 30 0 0 {name=l191 lab=TOB4}
C {lab_pin.sym} 3620 0 0 0 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 220 0 0 {name=MIN4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 190 0 0 {name=l193 lab=TOB4}
C {lab_pin.sym} 3580 220 0 0 {name=l194 lab=TO4}
C {lab_pin.sym} 3620 250 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 3620 220 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -440 0 0 {name=MPOC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 -470 0 0 {name=l197 lab=WP}
C {lab_pin.sym} 2080 -440 0 0 {name=l198 lab=VCP}
C {lab_pin.sym} 2120 -410 0 0 {name=l199 lab=ZP}
C {lab_pin.sym} 2120 -440 0 0 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -220 0 0 {name=MSTEP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -250 0 0 {name=l201 lab=ZP}
C {lab_pin.sym} 2080 -220 0 0 {name=l202 lab=STEP}
C {lab_pin.sym} 2120 -190 0 0 {name=l203 lab=RAMP}
C {lab_pin.sym} 2120 -220 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -30 0 0 {name=l205 lab=ZP}
C {lab_pin.sym} 2080 0 0 0 {name=l206 lab=STEP}
C {lab_pin.sym} 2120 30 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -660 0 0 {name=MPK l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -690 0 0 {name=l209 lab=VDDA}
C {lab_pin.sym} -20 -660 0 0 {name=l210 lab=PK}
C {lab_pin.sym} 20 -630 0 0 {name=l211 lab=PK}
C {lab_pin.sym} 20 -660 0 0 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -660 0 0 {name=MPA l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -690 0 0 {name=l213 lab=VDDA}
C {lab_pin.sym} 280 -660 0 0 {name=l214 lab=PK}
C {lab_pin.sym} 320 -630 0 0 {name=l215 lab=VGA}
C {lab_pin.sym} 320 -660 0 0 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -440 0 0 {name=MGA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -470 0 0 {name=l217 lab=VGA}
C {lab_pin.sym} 280 -440 0 0 {name=l218 lab=VGA}
C {lab_pin.sym} 320 -410 0 0 {name=l219 lab=QA}
C {lab_pin.sym} 320 -440 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MQ2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -250 0 0 {name=l221 lab=QA}
C {lab_pin.sym} -20 -220 0 0 {name=l222 lab=QA}
C {lab_pin.sym} 20 -190 0 0 {name=l223 lab=QB}
C {lab_pin.sym} 20 -220 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MQ1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l225 lab=QB}
C {lab_pin.sym} -20 0 0 0 {name=l226 lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -440 0 0 {name=MF l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 620 -470 0 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 580 -440 0 0 {name=l230 lab=VGA}
C {lab_pin.sym} 620 -410 0 0 {name=l231 lab=VA}
C {lab_pin.sym} 620 -440 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MRR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 190 0 0 {name=l233 lab=VA}
C {lab_pin.sym} 1780 220 0 0 {name=l234 lab=RRST}
C {lab_pin.sym} 1820 250 0 0 {name=l235 lab=RAMP}
C {lab_pin.sym} 1820 220 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 220 0 0 {name=CR model=cap_cmim w=25.8e-6 l=25.8e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l237 lab=RAMP}
C {lab_pin.sym} 2100 250 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW0 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l239 lab=RAMP}
C {lab_pin.sym} 0 1130 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 1100 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 1070 0 0 {name=l241 lab=XD}
C {lab_pin.sym} 80 1130 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 1070 0 0 {name=l243 lab=VCP}
C {lab_pin.sym} 160 1130 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 1070 0 0 {name=l245 lab=PG}
C {lab_pin.sym} 240 1130 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l247 lab=NS}
C {lab_pin.sym} 320 1130 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l249 lab=XS}
C {lab_pin.sym} 400 1130 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1100 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l251 lab=YS}
C {lab_pin.sym} 480 1130 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 1100 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 1070 0 0 {name=l253 lab=WP}
C {lab_pin.sym} 560 1130 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l255 lab=ZP}
C {lab_pin.sym} 640 1130 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1100 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l257 lab=VA}
C {lab_pin.sym} 720 1130 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=MPDF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 1470 0 0 {name=l900 lab=VGA}
C {lab_pin.sym} 3020 1530 0 0 {name=l901 lab=VSS}
C {lab_pin.sym} 2980 1500 0 0 {name=l902 lab=PD}
C {lab_pin.sym} 3020 1500 0 0 {name=l903 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1500 0 0 {name=MPDS l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3320 1470 0 0 {name=l910 lab=NS}
C {lab_pin.sym} 3320 1530 0 0 {name=l911 lab=VSS}
C {lab_pin.sym} 3280 1500 0 0 {name=l912 lab=PD}
C {lab_pin.sym} 3320 1500 0 0 {name=l913 lab=VSS}
T {power-down clamps: with IBR off, VGA and NS float
and the follower leaks through the dump path} 3000 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1500 0 0 {name=MVB l=0.6u w=10u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3620 1470 0 0 {name=l920 lab=VA}
C {lab_pin.sym} 3620 1530 0 0 {name=l921 lab=VSS}
C {lab_pin.sym} 3580 1500 0 0 {name=l922 lab=IBR}
C {lab_pin.sym} 3620 1500 0 0 {name=l923 lab=VSS}
T {follower pull-down, about 6 uA: the follower only
sources, and a store that was floating kicks RAMP
at SHR; with the sink's 0.8 uA alone it takes 0.5 us
a time constant to recover} 3660 1440 0 0 0.2 0.2 {}

