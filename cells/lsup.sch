v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to 3.3 V level shifter} -400 -360 0 0 0.4 0.4 {}
T {input inverter on VDDL,
lv devices at near minimum size} -400 -140 0 0 0.2 0.2 {}
T {pull-downs see only VDDL on the gate,
so L = 0.45 um is allowed; 2 um flips
the latch at 1.08 V and ss, 0 C, and
dumps half the charge of the 4 um ones} -60 120 0 0 0.2 0.2 {}
T {cross-coupled loads narrow against the
pull-downs; L = 1 um keeps their gate
area small, because it couples the far
node's 3.3 V swing into a low node} -60 -340 0 0 0.2 0.2 {}
T {keepers: the low node stays driven
while its pull-down turns off and the
other side swings, so X and XB never
dip below VSS onto the substrate} -60 300 0 0 0.2 0.2 {}
T {MIM on X and XB takes up what the
keepers leave (ff, 85 C worst)} 860 -120 0 0 0.2 0.2 {}
T {output inverter: gate sees VDDA,
so the NMOS has L = 0.6 um} 340 -340 0 0 0.2 0.2 {}
T {wire loads} 620 -60 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=VDDL}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=A}
C {opin.sym} -300 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -260 -90 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -300 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} -260 -30 0 0 {name=l3 lab=AB}
C {lab_pin.sym} -260 -60 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 40 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -260 10 0 0 {name=l5 lab=AB}
C {lab_pin.sym} -300 40 0 0 {name=l6 lab=A}
C {lab_pin.sym} -260 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -260 40 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=X}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=XB}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=XB}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=X}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 10 0 0 {name=l17 lab=XB}
C {lab_pin.sym} -20 40 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 10 0 0 {name=l21 lab=X}
C {lab_pin.sym} 180 40 0 0 {name=l22 lab=AB}
C {lab_pin.sym} 220 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 40 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 -230 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 400 -200 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 440 -170 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 440 -200 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 40 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 10 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 400 40 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 440 70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 40 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l33 lab=X}
C {lab_pin.sym} 640 30 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=XB}
C {lab_pin.sym} 720 30 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=AB}
C {lab_pin.sym} 800 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M9 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 210 0 0 {name=l39 lab=XB}
C {lab_pin.sym} -20 240 0 0 {name=l40 lab=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 210 0 0 {name=l43 lab=X}
C {lab_pin.sym} 180 240 0 0 {name=l44 lab=XB}
C {lab_pin.sym} 220 270 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C4 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l47 lab=X}
C {lab_pin.sym} 880 30 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C5 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 960 30 0 0 {name=l50 lab=VSS}
