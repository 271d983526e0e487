* nokit buffer pair as drawn, for the layout match
.subckt nokit__top IN OUT VDD VSS
Xb1 IN mid VDD VSS nokit__inv
Xb2 mid OUT VDD VSS nokit__inv
Rlink OUT link sky130_fd_pr__res_generic_m1 W=0.26 L=0.01
XRload link VSS sky130_fd_pr__res_generic_po W=1 L=2 m=1
Rtap VSS tap sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
.ends nokit__top

.subckt nokit__inv A Y VPWR VGND
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2
XP1 Y A n1 VPWR sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends nokit__inv
