* Made-up inverter whose port list runs onto a continuation line
.subckt other_cell A Y VGND VPWR
X0 Y A VGND VPWR other
.ends

.subckt inv_test A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB nfet w=650000u l=150000u
X1 VPWR A Y VPB pfet w=1e+06u l=150000u
.ends
