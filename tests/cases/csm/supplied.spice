* Made-up one-stage cell fed from its rail: a source from VPWR drives Y
* toward 1.8 V - V(A) through 2 kohm, so VPWR gives what Y takes. A holds
* 2 fF to VPWR, Y 3 fF to VPWR and 1 fF to VGND.
.subckt supplied A Y VPWR VGND
bo VPWR Y i = (1.8 - v(A) - v(Y)) / 2k
ca A VPWR 2f
cy Y VPWR 3f
cg Y VGND 1f
.ends
