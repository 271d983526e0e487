* Made-up cell with a segmented output. Xdrv's predriver node na follows
* 1.8 V - V(A) through 1 mohm and pulls both gates G1 (10 kohm) and G2
* (20 kohm) toward it; G1 gates a pull-up
* of Y toward 1.8 V through 1 kohm, on as G1 falls, and G2 a pull-down
* through 3 kohm scaled by the bias B over 0.6 V, on as G2 rises; Y
* leaks 40 kohm to ground inside Xdrv, and B 1 Gohm, which makes B a
* net of Xdrv's devices (a B source's v() is no terminal). Xrest makes
* B = 0.6 V from VPWR and leaks 20 kohm from Y. Capacitances: A 2 fF, G1 2 fF, G2 3 fF, G1
* to Y 1 fF, Y 4 fF in Xdrv and 6 fF in Xrest, all to ground.
.subckt split_output A Y VPWR VGND
Xdrv  A Y B VPWR VGND split_output_drv
Xrest Y B VPWR VGND split_output_rest
.ends split_output

.subckt split_output_drv A Y B P G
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
.ends split_output_drv

.subckt split_output_rest Y B P G
rt  P B 2k
rb  B G 1k
rr  Y G 20k
cr  Y G 6f
.ends split_output_rest
