* Made-up Schmitt inverter with the ports of a cell: node s follows
* 0.9 + 0.9 tanh(8 (0.9 - V(A)) + 5 (V(s) - 0.9)) through 10 kohm, so it
* holds either level over a band of A, and Y is driven from s.
.subckt schmitt_cell A Y VPWR VGND
bs VGND s i = (0.9 + 0.9 * tanh(8 * (0.9 - v(A)) + 5 * (v(s) - 0.9)) - v(s)) / 10k
bo VGND Y i = (v(s) - v(Y)) / 1k
ca A VGND 3f
cy Y VGND 5f
.ends
