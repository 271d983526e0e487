* Made-up netlists for tests/test_domains.cpp with one garbled card each

.subckt few_words A VDD VSS
XP y A VDD VDD sky130_fd_pr__pfet_01v8 m=1 w=1 l=0.15
Xbad A
.ends few_words

.subckt three_terminals A VDD VSS
XP y A VDD VDD sky130_fd_pr__pfet_01v8 m=1 w=1 l=0.15
XN y A VSS sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15
.ends three_terminals
