* Zero, parallel and single capacitors in both node orders
.subckt cell a b c d
C1 a b 1.5f
C2 b a 0.25f
C3 a c 0
C4 c d 2e-15 $ **FLOATING
C5 a b 0.00001f
+
C6 d c 3p
C7 c a 0.5f
R1 a d 10
.ends cell
