* Made-up linear two-node circuit: 10 fF from N and 30 fF from O to G,
* 20 fF between N and O, and 10 kohm from N to G for a DC current.
.subckt two N O G
c1 N G 10f
c2 O G 30f
c12 N O 20f
rn N G 10k
.ends
