v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Analog CDS store: signal on C_S, reset on C_R, ramp on the bottom plate of C_R} -400 -360 0 0 0.3 0.3 {}
T {equal switches, so their charge
injection is common mode;
gate sees VDDA: L = 0.6 um; 0.5 um
wide, because at 1 um the charge that
does not cancel moved the zero code by
1.4 LSB over the VDDA range} -60 -330 0 0 0.2 0.2 {}
T {1 pF each: kT/C of the pair
is 91 uV at 27 C} 280 -330 0 0 0.2 0.2 {}
T {top plates on the comparator
inputs, so the bottom-plate
parasitic of C_R hangs on the
stiff RAMP node} 440 -120 0 0 0.2 0.2 {}
T {wire loads} 700 -330 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=COL}
C {ipin.sym} -380 -270 0 0 {name=p2 lab=SHS}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=SHR}
C {iopin.sym} -380 -210 0 0 {name=p4 lab=RAMP}
C {opin.sym} -300 -180 0 0 {name=p5 lab=INP}
C {opin.sym} -300 -150 0 0 {name=p6 lab=INN}
C {iopin.sym} -380 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=COL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SHS}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=SHR}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 320 -170 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=RAMP}
C {sg13g2_pr/cap_cpara.sym} 720 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 720 -170 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 800 -170 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -200 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 -230 0 0 {name=l17 lab=RAMP}
C {lab_pin.sym} 880 -170 0 0 {name=l18 lab=VSS}
