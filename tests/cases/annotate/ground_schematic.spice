* nokit inverter whose pull-down sits on node 0, as drawn
.subckt nokit__top IN OUT VDD
XN1 OUT IN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends nokit__top
