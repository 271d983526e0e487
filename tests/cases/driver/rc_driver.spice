* Made-up driver cell with the ports of an hd buffer: X copies A through
* 1 kohm when it rises and 2 kohm when it falls.
.subckt rc_driver A VGND VNB VPB VPWR X
bcopy n1 VGND v = v(A)
bpull n1 X i = v(n1) > v(X) ? (v(n1) - v(X)) / 1k : (v(n1) - v(X)) / 2k
.ends
