* Made-up one-stage inverter: Y is driven toward 1.8 V - V(A) through
* 2 kohm; A holds 3 fF to ground, Y 5 fF, and 2 fF lie between them.
.subckt one_stage A Y VPWR VGND
bo VGND Y i = (1.8 - v(A) - v(Y)) / 2k
ca A VGND 3f
cy Y VGND 5f
cm A Y 2f
.ends
