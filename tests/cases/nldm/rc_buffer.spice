* Made-up buffer between two rails: A, on 3.3 V, charges 20 fF through
* 1 kohm and leaks to ground through 1 Mohm. Y follows A scaled to 1.8 V,
* driven through 1 kohm when it rises and 3 kohm when it falls.
.subckt rc_buffer A VGND VIO VPWR Y
rin   A  a1   1k
cin   a1 VGND 20f
rleak A  VGND 1meg
bcopy n1 VGND v = v(A) * v(VPWR) / v(VIO)
bpull n1 Y i = v(n1) > v(Y) ? (v(n1) - v(Y)) / 1k : (v(n1) - v(Y)) / 3k
.ends
