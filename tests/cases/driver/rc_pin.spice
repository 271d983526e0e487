* Made-up cell whose input A is 20 fF to ground; Y copies A through 1 kohm.
.subckt rc_pin A VGND VPWR Y
cin   A  VGND 20f
bcopy n1 VGND v = v(A)
rout  n1 Y 1k
.ends
