* Made-up cell split_shared: split_output with its two segments feeding
* Y through one shared 1 kohm from their node m, so that one segment's
* current moves the other's drive and the increments do not add up.
* Xdrv's predriver node na follows 1.8 V - V(A) through 1 mohm and pulls
* the gates G1 (10 kohm) and G2 (20 kohm) toward it; G1 gates a pull-up of
* m toward 1.8 V through 1 kohm, on as G1 falls, and G2 a pull-down of m
* through 3 kohm scaled by the bias B over 0.6 V, on as G2 rises. Y leaks
* 40 kohm to ground inside Xdrv and B 1 Gohm; Xrest makes B = 0.6 V from
* VPWR and leaks 20 kohm from Y. Capacitances as in split_output.
.subckt split_shared A Y VPWR VGND
Xdrv  A Y B VPWR VGND split_shared_drv
Xrest Y B VPWR VGND split_shared_rest
.ends split_shared

.subckt split_shared_drv A Y B P G
ea  ne P A G -1
rp  ne na 1m
r1  na G1 10k
r2  na G2 20k
bu  G m i = (1.8 - v(G1)) / 1.8 * (1.8 - v(m)) / 1k
bd  G m i = v(G2) / 1.8 * (0 - v(m)) / 3k * v(B) / 0.6
rs  m Y 1k
rd  Y G 40k
rbg B G 1g
ca  A G 2f
cg1 G1 G 2f
cg2 G2 G 3f
cm  G1 Y 1f
cy  Y G 4f
.ends split_shared_drv

.subckt split_shared_rest Y B P G
rt  P B 2k
rb  B G 1k
rr  Y G 20k
cr  Y G 6f
.ends split_shared_rest
