* Made-up inverter: an ideal inverted copy of A driven onto Y through 1 kohm
* when Y rises and 2 kohm when it falls, with 10 fF on A.
.subckt rc_inverter A VGND VNB VPB VPWR Y
cin A VGND 10f
bcopy n1 VGND v = v(VPWR) - v(A)
bpull n1 Y i = v(n1) > v(Y) ? (v(n1) - v(Y)) / 1k : (v(n1) - v(Y)) / 2k
.ends
