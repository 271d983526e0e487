* Made-up resistor network: 1 kohm from A to B, 2 kohm from A to C and
* 4 kohm from B to C.
.subckt rnet A B C
r1 A B 1k
r2 A C 2k
r3 B C 4k
.ends
