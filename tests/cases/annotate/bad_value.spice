* nokit buffer pair, extracted, with a garbled capacitor
.subckt nokit__top IN OUT VDD VSS
C1 IN VSS 1f
C2 mid VSS two
.ends nokit__top
