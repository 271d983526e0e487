* Made-up cell whose input stage follows A at node x through 10 kohm and
* whose output stage drives Y toward 1.8 V - V(x) through 2 kohm. The
* CSM holds x as its input, so A only sets the input stage's own pull.
* x holds 4 fF to ground and 2 fF to Y, Y 5 fF to ground.
.subckt held_input A Y VPWR VGND
bx VGND x i = (v(A) - v(x)) / 10k
bo VGND Y i = (1.8 - v(x) - v(Y)) / 2k
cx x VGND 4f
cy Y VGND 5f
cm x Y 2f
.ends
