* nokit inverter extracted with its pull-down source and body on two
* separate ground nets, neither joined to the other by a link
.subckt nokit__top IN OUT VDD
X1 OUT IN gnd_a gnd_b sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.5 as=0.2 ps=1 w=1 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 l=0.15
C1 IN VDD 1f
C2 OUT VDD 2f
.ends nokit__top
