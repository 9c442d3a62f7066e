* n-well photodiode of a 32 um pixel: the kit's n-well to substrate junction, photo and dark current
* iphoto discharges PD. The dark current is 10 pA/cm2 at 27 C and doubles every 7 C.
.subckt photodiode PD VSS iphoto=0
xjunction PD VSS ddnwpsub w=20u l=20u
iphoto PD VSS {iphoto}
* 400 um2 is 4e-6 cm2, so 10 pA/cm2 gives 4e-17 A at 27 C
bdark PD VSS i={10e-12*4e-6*pow(2,(temper-27)/7)*tanh(max(v(PD,VSS),0)/0.1)}
.ends photodiode
