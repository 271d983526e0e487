* Made-up cell split_coupled: split_output with the bias B made from Y.
* Xdrv's predriver node na follows 1.8 V - V(A) through 1 mohm and pulls
* the gates G1 (10 kohm) and G2 (20 kohm) toward it; G1 gates a pull-up of
* Y toward 1.8 V through 1 kohm, on as G1 falls, and G2 a pull-down of Y
* through 3 kohm scaled by the bias B over 0.6 V, on as G2 rises. Y leaks
* 40 kohm to ground inside Xdrv and B 1 Gohm. Xrest makes B from VPWR
* through 2 kohm and ground through 1 kohm as split_output does, and also
* from Y through 30 kohm, so B follows Y on the whole cell (0.587 V +
* 0.0217 V(Y)) while the sub-netlist holds it at its level in the
* operating point, and the pull-down's increment there is not the whole
* cell's. Xrest leaks 20 kohm from Y. Capacitances as in split_output.
.subckt split_coupled A Y VPWR VGND
Xdrv  A Y B VPWR VGND split_coupled_drv
Xrest Y B VPWR VGND split_coupled_rest
.ends split_coupled

.subckt split_coupled_drv A Y B P G
ea  ne P A G -1
rp  ne na 1m
r1  na G1 10k
r2  na G2 20k
bu  G Y i = (1.8 - v(G1)) / 1.8 * (1.8 - v(Y)) / 1k
bd  G Y i = v(G2) / 1.8 * (0 - v(Y)) / 3k * v(B) / 0.6
rd  Y G 40k
rbg B G 1g
ca  A G 2f
cg1 G1 G 2f
cg2 G2 G 3f
cm  G1 Y 1f
cy  Y G 4f
.ends split_coupled_drv

.subckt split_coupled_rest Y B P G
rt  P B 2k
rb  B G 1k
rc  B Y 30k
rr  Y G 20k
cr  Y G 6f
.ends split_coupled_rest
