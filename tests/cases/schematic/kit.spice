* Made-up kit netlist: a link cell placed three times
.subckt link a b
R1 a mid sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
R2 b mid sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
.ends link
.subckt pair in out vss
X1 in out link
X2 out vss link
.ends pair
.subckt top in out vss
Xp in out vss pair
X3 in vss link
M1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
