.subckt cell a b
C1 a b 1f
C2 b a abc
.ends cell
