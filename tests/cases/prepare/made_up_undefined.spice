* Made-up kit netlist for tests/test_prepare.cpp: made_up_top uses a
* subcircuit that is defined nowhere.

.subckt made_up_top a y
Xmid a y made_up_missing
.ends made_up_top
