* Made-up two-stage inverter with a keeper on its input: the stages are
* those of two_stage, and node k follows
*   0.9 + 0.9 tanh(8 (V(A) - 0.9) + 5 (V(k) - 0.9))
* through 10 kohm and feeds A back through 100 kohm. k holds either level
* for V(A) from about 0.58 to 1.22 V, so the current into A depends on the
* sweep's direction there, while the stage currents of x and Y do not.
* k holds 2 fF to ground, so a ramp can follow its flip.
.subckt two_stage_keeper A Y VPWR VGND
bx VGND x i = (1.8 - v(A) - v(x)) / 10k
bo VGND Y i = (v(x) - v(Y)) / 1k
bk VGND k i = (0.9 + 0.9 * tanh(8 * (v(A) - 0.9) + 5 * (v(k) - 0.9)) - v(k)) / 10k
rk k A 100k
ca A VGND 3f
cx x VGND 4f
cy Y VGND 5f
cxy x Y 1f
ck k VGND 2f
.ends
