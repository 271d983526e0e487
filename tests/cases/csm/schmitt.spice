* Made-up inverters whose node s follows
*   0.9 + 0.9 tanh(8 (0.9 - V(A)) + k (V(s) - 0.9))
* through 10 kohm, and whose Y is driven from s through 1 kohm. With
* k = 5 the loop gain exceeds one near 0.9 V, so s holds either level over
* a band of A (a Schmitt trigger); with k = 0 it is a plain inverter.
.subckt schmitt A Y
bs 0 s i = (0.9 + 0.9 * tanh(8 * (0.9 - v(A)) + 5 * (v(s) - 0.9)) - v(s)) / 10k
bo 0 Y i = (v(s) - v(Y)) / 1k
.ends

.subckt plain A Y
bs 0 s i = (0.9 + 0.9 * tanh(8 * (0.9 - v(A))) - v(s)) / 10k
bo 0 Y i = (v(s) - v(Y)) / 1k
.ends
