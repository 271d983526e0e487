* Made-up two-stage inverter: the internal node x is driven toward
* 1.8 V - V(A) through 10 kohm and Y toward V(x) through 1 kohm. A holds
* 3 fF, x 4 fF and Y 5 fF to ground, and 1 fF lies between x and Y.
.subckt two_stage A Y VPWR VGND
bx VGND x i = (1.8 - v(A) - v(x)) / 10k
bo VGND Y i = (v(x) - v(Y)) / 1k
ca A VGND 3f
cx x VGND 4f
cy Y VGND 5f
cxy x Y 1f
.ends
