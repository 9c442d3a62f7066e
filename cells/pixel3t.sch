v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3T pixel: soft reset, source follower, row select} -400 -360 0 0 0.3 0.3 {}
T {reset: drain and gate both at VDDA,
so PD ends in subthreshold (soft
reset, half the kT/C of a hard one);
gate sees VDDA: L = 0.6 um} -60 -360 0 0 0.2 0.2 {}
T {follower: 4/0.6 gives about 1 V of
V_GS with body effect at 3 uA, which
sets the column levels of the plan} 260 -150 0 0 0.2 0.2 {}
T {row select: gate sees VDDA,
L = 0.6 um; wide, so its drop
stays small against the follower} 260 60 0 0 0.2 0.2 {}
T {wire load} 620 -330 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -380 -270 0 0 {name=p2 lab=RST}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=SEL}
C {iopin.sym} -380 -210 0 0 {name=p4 lab=PD}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=COL}
C {iopin.sym} -380 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=SF}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=SF}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=COL}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l13 lab=SF}
C {lab_pin.sym} 640 -170 0 0 {name=l14 lab=VSS}
