* Made-up kit netlist for tests/test_prepare.cpp: three levels,
* made_up_top > made_up_mid > made_up_leaf, with W and L in um.

.SUBCKT made_up_top A Y VDD VSS
Xmid_0 A n1 VDD VSS made_up_mid
Xmid_1 n1 Y VDD VSS made_up_mid
.ENDS made_up_top

.subckt made_up_mid a y vdd vss
Xleaf a y vss made_up_leaf
Rload y vss sky130_fd_pr__res_generic_m1 L=1 W=1
Xres y vss sky130_fd_pr__res_generic_po w=0.33 l=1
.ends made_up_mid

* Leaf: one clamp inside bin .0, one wider than every bin, one shorter.
.subckt made_up_leaf in out vgnd
XI1 in vgnd vgnd vgnd made_up_nfet m=1 w=5 l=1.5 mult=1
* a comment between the card and its continuation
XI2 out vgnd vgnd vgnd made_up_nfet m=1
+ W=20 L=1.5 mult=1
XI3 out vgnd vgnd vgnd made_up_nfet m=1 w = 5 l = 0.5 mult=1
.ends made_up_leaf

* Not under made_up_top: must not be written.
.subckt made_up_unused a
XI9 a a a a made_up_nfet m=1 w=50 l=9
.ends made_up_unused
