.subckt cell a b
C1 a b 1f
C2 a b
.ends cell
