* Made-up two-segment driver: segment k pulls O toward 1.8 V through
* 1 kohm (k = 1) or 3 kohm (k = 2) scaled by its gate G1 or G2 (0 to
* 1.8 V), and O leaks to ground through 20 kohm whatever the gates.
.subckt two_segment G1 G2 O
b1 0 O i = (v(G1) / 1.8) * (1.8 - v(O)) / 1k
b2 0 O i = (v(G2) / 1.8) * (1.8 - v(O)) / 3k
rl O 0 20k
.ends
