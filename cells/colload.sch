v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column load: cascoded 3 uA sink and the test-inject switch} -400 -360 0 0 0.3 0.3 {}
T {cascode: wide for a low V_DSsat,
so the column keeps its headroom} -60 -360 0 0 0.2 0.2 {}
T {sink: long for output resistance and
matching to its replica in the bias cell} -60 110 0 0 0.2 0.2 {}
T {inject switch: gate sees VDDA, L = 0.6 um;
wide, so the drop of the 3 uA column
current is nearly the same at 1.1 and 1.4 V
(it sets the gain that trim reads)} 280 -360 0 0 0.2 0.2 {}
T {column line of the sensor} 620 -330 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=COL}
C {iopin.sym} -380 -240 0 0 {name=p3 lab=VTINJ}
C {ipin.sym} -380 -210 0 0 {name=p4 lab=TINJ}
C {ipin.sym} -380 -180 0 0 {name=p5 lab=VBN}
C {ipin.sym} -380 -150 0 0 {name=p6 lab=VBC}
C {iopin.sym} -380 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=COL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=NS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=NS}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -200 0 0 {name=M3 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 340 -230 0 0 {name=l9 lab=VTINJ}
C {lab_pin.sym} 300 -200 0 0 {name=l10 lab=TINJ}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=COL}
C {lab_pin.sym} 340 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 -200 0 0 {name=C1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l13 lab=COL}
C {lab_pin.sym} 640 -170 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 720 -170 0 0 {name=l16 lab=VSS}
