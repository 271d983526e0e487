* Made-up kit netlist for tests/test_prepare.cpp: instances on and around the
* bin bounds of made_up_nfet (bin .0 L [1, 2) W [1, 10), bin .1 L [2, 4)
* W [1, 10), in um).

* On a min bound is inside; just below it is not.
.subckt made_up_edges a y vss
XE1 a vss vss vss made_up_nfet m=1 w=1 l=1.5
XE2 a vss vss vss made_up_nfet m=1 w=0.999 l=1.5
XE3 y vss vss vss made_up_nfet m=1 w=5 l=1
XE4 y vss vss vss made_up_nfet m=1 w=5 l=2
.ends made_up_edges

* Two instances past each bound of bin .0, the nearer first.
.subckt made_up_near_first a y vss
XW1 a vss vss vss made_up_nfet m=1 w=20 l=1.5
XW2 a vss vss vss made_up_nfet m=1 w=30 l=1.5
XW3 a vss vss vss made_up_nfet m=1 w=0.8 l=1.5
XW4 a vss vss vss made_up_nfet m=1 w=0.5 l=1.5
XL1 y vss vss vss made_up_nfet m=1 w=5 l=0.8
XL2 y vss vss vss made_up_nfet m=1 w=5 l=0.5
XL3 y vss vss vss made_up_nfet m=1 w=5 l=5
XL4 y vss vss vss made_up_nfet m=1 w=5 l=6
.ends made_up_near_first

* The same instances, the farther first.
.subckt made_up_far_first a y vss
XW2 a vss vss vss made_up_nfet m=1 w=30 l=1.5
XW1 a vss vss vss made_up_nfet m=1 w=20 l=1.5
XW4 a vss vss vss made_up_nfet m=1 w=0.5 l=1.5
XW3 a vss vss vss made_up_nfet m=1 w=0.8 l=1.5
XL2 y vss vss vss made_up_nfet m=1 w=5 l=0.5
XL1 y vss vss vss made_up_nfet m=1 w=5 l=0.8
XL4 y vss vss vss made_up_nfet m=1 w=5 l=6
XL3 y vss vss vss made_up_nfet m=1 w=5 l=5
.ends made_up_far_first
