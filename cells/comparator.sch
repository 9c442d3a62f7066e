v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {continuous-time comparator} -2400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -2400 -910 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -2400 -880 0 0 {name=p2 lab=VDDL}
C {ipin.sym} -2400 -850 0 0 {name=p3 lab=INP}
C {ipin.sym} -2400 -820 0 0 {name=p4 lab=INN}
C {ipin.sym} -2400 -790 0 0 {name=p5 lab=IBC}
C {ipin.sym} -2400 -760 0 0 {name=p6 lab=EQ}
C {ipin.sym} -2400 -730 0 0 {name=p7 lab=LRST}
C {ipin.sym} -2400 -640 0 0 {name=p10 lab=PD}
C {opin.sym} -2320 -700 0 0 {name=p8 lab=OUT}
C {iopin.sym} -2400 -670 0 0 {name=p9 lab=VSS}
T {bias mirror} -2400 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -500 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -2380 -530 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -2380 -470 0 0 {name=l2 lab=IBC}
C {lab_pin.sym} -2420 -500 0 0 {name=l3 lab=IBC}
C {lab_pin.sym} -2380 -500 0 0 {name=l4 lab=VDDA}
T {diode for the 5 uA from the bias cell.
IBC pulled to VDDA turns every branch off} -2360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -300 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} -2380 -330 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -2380 -270 0 0 {name=l6 lab=TAIL1P}
C {lab_pin.sym} -2420 -300 0 0 {name=l7 lab=IBC}
C {lab_pin.sym} -2380 -300 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 -300 0 0 {name=M37 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} -2180 -330 0 0 {name=l305 lab=VDDA}
C {lab_pin.sym} -2180 -270 0 0 {name=l306 lab=TAIL1}
C {lab_pin.sym} -2220 -300 0 0 {name=l307 lab=IBC}
C {lab_pin.sym} -2180 -300 0 0 {name=l308 lab=VDDA}
T {first-stage tail, 20 uA to each half} -2360 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -100 0 0 {name=M3 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -2380 -130 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -2380 -70 0 0 {name=l10 lab=TAIL2}
C {lab_pin.sym} -2420 -100 0 0 {name=l11 lab=IBL}
C {lab_pin.sym} -2380 -100 0 0 {name=l12 lab=VDDA}
T {second-stage tail, 30 uA, on IBL} -2360 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 100 0 0 {name=M4 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -2380 70 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} -2380 130 0 0 {name=l14 lab=TAIL3}
C {lab_pin.sym} -2420 100 0 0 {name=l15 lab=IBL}
C {lab_pin.sym} -2380 100 0 0 {name=l16 lab=VDDA}
T {decision tail, 30 uA} -2360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 300 0 0 {name=M5 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -2380 270 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -2380 330 0 0 {name=l18 lab=SETB}
C {lab_pin.sym} -2420 300 0 0 {name=l19 lab=IBL}
C {lab_pin.sym} -2380 300 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 300 0 0 {name=M38 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} -2180 270 0 0 {name=l317 lab=VDDA}
C {lab_pin.sym} -2180 330 0 0 {name=l318 lab=SETB}
C {lab_pin.sym} -2220 300 0 0 {name=l319 lab=IBL}
C {lab_pin.sym} -2180 300 0 0 {name=l320 lab=VDDA}
T {SETB pull-up, 15 uA in two copies} -2360 275 0 0 0.2 0.2 {}
T {first stage, pair drawn ABBA} -1900 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 -500 0 0 {name=M6 l=0.6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -1880 -530 0 0 {name=l21 lab=TAIL1P}
C {lab_pin.sym} -1880 -470 0 0 {name=l22 lab=OUT1N}
C {lab_pin.sym} -1920 -500 0 0 {name=l23 lab=INP}
C {lab_pin.sym} -1880 -500 0 0 {name=l24 lab=TAIL1}
T {A half, body to the B half's tail for tail
room at the top of the input range} -1860 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1460 -500 0 0 {name=M7 l=0.6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -1440 -530 0 0 {name=l25 lab=TAIL1}
C {lab_pin.sym} -1440 -470 0 0 {name=l26 lab=OUT1P}
C {lab_pin.sym} -1480 -500 0 0 {name=l27 lab=INN}
C {lab_pin.sym} -1440 -500 0 0 {name=l28 lab=TAIL1}
T {B half} -1420 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -500 0 0 {name=M8 l=0.6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -1000 -530 0 0 {name=l29 lab=TAIL1}
C {lab_pin.sym} -1000 -470 0 0 {name=l30 lab=OUT1P}
C {lab_pin.sym} -1040 -500 0 0 {name=l31 lab=INN}
C {lab_pin.sym} -1000 -500 0 0 {name=l32 lab=TAIL1}
T {B half} -980 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -500 0 0 {name=M9 l=0.6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -560 -530 0 0 {name=l33 lab=TAIL1P}
C {lab_pin.sym} -560 -470 0 0 {name=l34 lab=OUT1N}
C {lab_pin.sym} -600 -500 0 0 {name=l35 lab=INP}
C {lab_pin.sym} -560 -500 0 0 {name=l36 lab=TAIL1}
T {A half. Two halves, 29 um2 a side, give
1.4 mV offset sigma; C_gs + C_gd is about
60 fF a side, three times the kick budget} -540 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1900 -280 0 0 {name=R1 w=1e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1900 -310 0 0 {name=l37 lab=OUT1N}
C {lab_pin.sym} -1900 -250 0 0 {name=l38 lab=VSS}
T {I R near 0.5 V raises the first-stage gain, so
the later stages add less offset; the pair stays
saturated down to 0.76 V input} -1870 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1460 -280 0 0 {name=R2 w=1e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1460 -310 0 0 {name=l39 lab=OUT1P}
C {lab_pin.sym} -1460 -250 0 0 {name=l40 lab=VSS}
T {matched load} -1430 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 -280 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1000 -310 0 0 {name=l41 lab=OUT1P}
C {lab_pin.sym} -1000 -250 0 0 {name=l42 lab=OUT1N}
C {lab_pin.sym} -1040 -280 0 0 {name=l43 lab=EQ}
C {lab_pin.sym} -1000 -280 0 0 {name=l44 lab=VSS}
T {equalizer, gate at 3.3 V} -980 -305 0 0 0.2 0.2 {}
T {second stage} -1900 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 0 0 0 {name=M11 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} -1880 -30 0 0 {name=l45 lab=TAIL2}
C {lab_pin.sym} -1880 30 0 0 {name=l46 lab=OUT2N}
C {lab_pin.sym} -1920 0 0 0 {name=l47 lab=OUT1P}
C {lab_pin.sym} -1880 0 0 0 {name=l48 lab=TAIL2}
T {wide for gm/Id, body to tail} -1860 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1460 0 0 0 {name=M12 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} -1440 -30 0 0 {name=l49 lab=TAIL2}
C {lab_pin.sym} -1440 30 0 0 {name=l50 lab=OUT2P}
C {lab_pin.sym} -1480 0 0 0 {name=l51 lab=OUT1N}
C {lab_pin.sym} -1440 0 0 0 {name=l52 lab=TAIL2}
T {matched pair} -1420 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1900 220 0 0 {name=R3 w=0.5e-6 l=77.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1900 190 0 0 {name=l53 lab=OUT2N}
C {lab_pin.sym} -1900 250 0 0 {name=l54 lab=VSS}
T {I R near 0.6 V for a gain near 7} -1870 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1460 220 0 0 {name=R4 w=0.5e-6 l=77.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1460 190 0 0 {name=l55 lab=OUT2P}
C {lab_pin.sym} -1460 250 0 0 {name=l56 lab=VSS}
T {matched load} -1430 195 0 0 0.2 0.2 {}
T {decision stage} -1900 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 450 0 0 {name=M13 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -1880 420 0 0 {name=l57 lab=TAIL3}
C {lab_pin.sym} -1880 480 0 0 {name=l58 lab=DA}
C {lab_pin.sym} -1920 450 0 0 {name=l59 lab=OUT2P}
C {lab_pin.sym} -1880 450 0 0 {name=l60 lab=TAIL3}
T {4 um2 a device: its offset
is 1/(A1 A2) at the input} -1860 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1460 450 0 0 {name=M14 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -1440 420 0 0 {name=l61 lab=TAIL3}
C {lab_pin.sym} -1440 480 0 0 {name=l62 lab=DB}
C {lab_pin.sym} -1480 450 0 0 {name=l63 lab=OUT2N}
C {lab_pin.sym} -1440 450 0 0 {name=l64 lab=TAIL3}
T {matched pair} -1420 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 670 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1880 640 0 0 {name=l65 lab=DA}
C {lab_pin.sym} -1880 700 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -1920 670 0 0 {name=l67 lab=DA}
C {lab_pin.sym} -1880 670 0 0 {name=l68 lab=VSS}
T {mirror kept small,
DB slews on few fF} -1860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1460 670 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1440 640 0 0 {name=l69 lab=DB}
C {lab_pin.sym} -1440 700 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -1480 670 0 0 {name=l71 lab=DA}
C {lab_pin.sym} -1440 670 0 0 {name=l72 lab=VSS}
T {matched mirror} -1420 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 670 0 0 {name=M17 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -1000 640 0 0 {name=l73 lab=SETB}
C {lab_pin.sym} -1000 700 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -1040 670 0 0 {name=l75 lab=DB}
C {lab_pin.sym} -1000 670 0 0 {name=l76 lab=VSS}
T {three times the mirror against the 17 uA pull-up,
so it trips before DB reaches balance
(about 0.15 mV early at the input)} -980 645 0 0 0.2 0.2 {}
T {set-reset latch, reset wins} -40 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -500 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 -530 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} -20 -470 0 0 {name=l78 lab=SET}
C {lab_pin.sym} -60 -500 0 0 {name=l79 lab=SETB}
C {lab_pin.sym} -20 -500 0 0 {name=l80 lab=VDDA}
T {set inverter} 0 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -500 0 0 {name=M32 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1740 -530 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 1740 -470 0 0 {name=l82 lab=SETB}
C {lab_pin.sym} 1700 -500 0 0 {name=l83 lab=SET}
C {lab_pin.sym} 1740 -500 0 0 {name=l84 lab=VDDA}
T {weak keeper, about 2 uA. Holds SETB high
in power-down, where M5 is off, so SETB
never drifts to mid-rail and the set
inverter draws no current} 1760 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -280 0 0 {name=M19 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -20 -310 0 0 {name=l85 lab=SET}
C {lab_pin.sym} -20 -250 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -60 -280 0 0 {name=l87 lab=SETB}
C {lab_pin.sym} -20 -280 0 0 {name=l88 lab=VSS}
T {L = 0.6 um, gate at 3.3 V. Wide, so it holds
SET at VSS while SETB falls through the keeper's gate} 0 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M20 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -530 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 420 -470 0 0 {name=l90 lab=NOR1}
C {lab_pin.sym} 380 -500 0 0 {name=l91 lab=SET}
C {lab_pin.sym} 420 -500 0 0 {name=l92 lab=VDDA}
T {series pull-ups doubled} 440 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -390 0 0 {name=M21 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -420 0 0 {name=l93 lab=NOR1}
C {lab_pin.sym} 420 -360 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 380 -390 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 420 -390 0 0 {name=l96 lab=VDDA}
T {QB pull-up} 440 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=M22 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -310 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 420 -250 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 380 -280 0 0 {name=l99 lab=SET}
C {lab_pin.sym} 420 -280 0 0 {name=l100 lab=VSS}
T {set} 440 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -280 0 0 {name=M23 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 -310 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 860 -250 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 820 -280 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 860 -280 0 0 {name=l104 lab=VSS}
T {hold} 880 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -500 0 0 {name=M24 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 -530 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 1300 -470 0 0 {name=l106 lab=NOR2}
C {lab_pin.sym} 1260 -500 0 0 {name=l107 lab=LRST}
C {lab_pin.sym} 1300 -500 0 0 {name=l108 lab=VDDA}
T {series pull-ups doubled} 1320 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -390 0 0 {name=M25 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 -420 0 0 {name=l109 lab=NOR2}
C {lab_pin.sym} 1300 -360 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 1260 -390 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 1300 -390 0 0 {name=l112 lab=VDDA}
T {Q pull-up} 1320 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -280 0 0 {name=M26 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1300 -310 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 1300 -250 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1260 -280 0 0 {name=l115 lab=LRST}
C {lab_pin.sym} 1300 -280 0 0 {name=l116 lab=VSS}
T {reset} 1320 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -280 0 0 {name=M27 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1740 -310 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 1740 -250 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1700 -280 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 1740 -280 0 0 {name=l120 lab=VSS}
T {hold} 1760 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M35 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 -30 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1300 30 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l212 lab=Q}
C {lab_pin.sym} 1300 0 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 0 {name=M36 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1740 -30 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1740 30 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l216 lab=QB}
C {lab_pin.sym} 1740 0 0 0 {name=l217 lab=VSS}
T {gate capacitance on Q and QB: the other
node's full swing through the cross-coupled
devices' C_gd pushed them 0.15 V below VSS} 1300 -60 0 0 0.2 0.2 {}
T {3.3 V to 1.2 V} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 0 0 0 {name=M28 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -20 -30 0 0 {name=l121 lab=VDDL}
C {lab_pin.sym} -20 30 0 0 {name=l122 lab=QL}
C {lab_pin.sym} -60 0 0 0 {name=l123 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l124 lab=VDDL}
T {thick-oxide inverter on VDDL
takes the 3.3 V swing} 0 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 220 0 0 {name=M29 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 190 0 0 {name=l125 lab=QL}
C {lab_pin.sym} -20 250 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} -60 220 0 0 {name=l127 lab=Q}
C {lab_pin.sym} -20 220 0 0 {name=l128 lab=VSS}
T {L = 0.6 um, gate at 3.3 V} 0 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l129 lab=VDDL}
C {lab_pin.sym} 420 30 0 0 {name=l130 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l131 lab=QL}
C {lab_pin.sym} 420 0 0 0 {name=l132 lab=VDDL}
T {output buffer} 440 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 190 0 0 {name=l133 lab=OUT}
C {lab_pin.sym} 420 250 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 380 220 0 0 {name=l135 lab=QL}
C {lab_pin.sym} 420 220 0 0 {name=l136 lab=VSS}
T {drives one flop input} 440 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M34 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 860 190 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 860 250 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l206 lab=QL}
C {lab_pin.sym} 860 220 0 0 {name=l207 lab=VSS}
T {gate capacitance on QL, so the 3.3 V
edges of Q through M28 and M29 move it
by under 0.1 V beyond its rails} 880 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=M33 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 1470 0 0 {name=l200 lab=SETB}
C {lab_pin.sym} 3020 1530 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2980 1500 0 0 {name=l202 lab=PD}
C {lab_pin.sym} 3020 1500 0 0 {name=l203 lab=VSS}
T {power-down clamp: with IBC off SETB floats mid-rail
and M18, M19 draw crowbar current} 3060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M39 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1300 170 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 1300 230 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l323 lab=NOR1}
C {lab_pin.sym} 1300 200 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 200 0 0 {name=M40 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1740 170 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 1740 230 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l327 lab=NOR2}
C {lab_pin.sym} 1740 200 0 0 {name=l328 lab=VSS}
T {gate capacitance on NOR1 and NOR2: with both
series PMOS off, the SET and LRST edges pushed the
floating node 0.3 V above VDDA} 1300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 900 0 0 {name=M43 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -2380 870 0 0 {name=l345 lab=VDDA}
C {lab_pin.sym} -2380 930 0 0 {name=l346 lab=IBN}
C {lab_pin.sym} -2420 900 0 0 {name=l347 lab=IBC}
C {lab_pin.sym} -2380 900 0 0 {name=l348 lab=VDDA}
T {copy of the 5 uA for IBL. The later stages'
tails and the SETB pull-up hang on IBL, so their
swing at the decision stays off IBC} -2360 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 1100 0 0 {name=M44 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -2380 1070 0 0 {name=l349 lab=IBN}
C {lab_pin.sym} -2380 1130 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} -2420 1100 0 0 {name=l351 lab=IBN}
C {lab_pin.sym} -2380 1100 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -2200 1100 0 0 {name=M45 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -2180 1070 0 0 {name=l353 lab=IBL}
C {lab_pin.sym} -2180 1130 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} -2220 1100 0 0 {name=l355 lab=IBN}
C {lab_pin.sym} -2180 1100 0 0 {name=l356 lab=VSS}
T {NMOS mirror} -2160 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 900 0 0 {name=M46 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -2180 870 0 0 {name=l357 lab=VDDA}
C {lab_pin.sym} -2180 930 0 0 {name=l358 lab=IBL}
C {lab_pin.sym} -2220 900 0 0 {name=l359 lab=IBL}
C {lab_pin.sym} -2180 900 0 0 {name=l360 lab=VDDA}
T {IBL diode, as M1} -2160 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 -100 0 0 {name=M47 l=0.4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {lab_pin.sym} -2180 -130 0 0 {name=l361 lab=TAIL1P}
C {lab_pin.sym} -2180 -70 0 0 {name=l362 lab=TAIL1}
C {lab_pin.sym} -2220 -100 0 0 {name=l363 lab=EQ}
C {lab_pin.sym} -2180 -100 0 0 {name=l364 lab=VDDA}
T {tail join, open while EQ is high. SHR then
opens on a B half that carries its own 20 uA
whatever INP holds, so the charge that INN keeps
does not depend on the signal. Wide, because its
resistance degenerates the pair once joined. Body
on VDDA beside M2 and M37: with it on TAIL1 the
block decks' operating point failed at tt} -2160 -125 0 0 0.2 0.2 {}
