* nokit buffer pair, extracted with capacitance only
.subckt nokit__top IN OUT VDD VSS
X1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.6 ps=3 w=1 l=0.15
X2 VSS IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.8 ps=4 w=1 l=0.15
X3 mid IN xb1_n1 VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.15
X4 xb1_n1 IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.25 pd=1.5 as=0.5 ps=3 w=2 l=0.15
X5 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2.5 l=0.15
X6 OUT mid XB2_N1 VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.15
X7 XB2_N1 mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.25 pd=1.5 as=0.5 ps=3 w=2 l=0.15
R8 OUT net_5_5_m1 sky130_fd_pr__res_generic_m1 w=0.26 l=10m
X9 net_5_5_m1 VSS sky130_fd_pr__res_generic_po w=1 l=2
R10 VSS tap sky130_fd_pr__res_generic_m1 w=0.02 l=5m
Rfloat0 net_9_9 0 1e15
C1 IN VSS 1f
C2 mid VSS 2e-15
C3 xb1_n1 XB2_N1 0.5f
C4 xb1_n1 VDD 0.25f
C5 XB2_N1 VDD 0.75f
C6 OUT VSS 3f
C7 net_5_5_m1 VSS 0.125f
C8 net_9_9 OUT 0.4f
C9 net_9_9 mid 0.1f
C10 tap VDD 0.3f
.ends nokit__top
