* Made-up model file for tests/test_prepare.cpp: model subcircuits shaped
* like the kit's sky130_fd_pr__esd_nfet_g5v0d10v5, with made-up values.
* Bounds are in metres; instance W and L are in um (scale 1u).

.param sw_made_up_nfet_vth0 = 0.01

.subckt made_up_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1
* local parameter that must keep its name
+ made_up_nfet_k2_diff = 0.01
Mmade_up_nfet d g s b made_up_nfet_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_made_up_nfet_vth0+made_up_nfet_k2_diff}

.model made_up_nfet_model.0 nmos
+
* first bin
*
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1e-05
+ level = 54
+ version = 4.5
+ toxm = 1.16e-08

.MODEL made_up_nfet_model.1 nmos
+ LMIN = 2e-06 LMAX = 4e-06
* second bin
+ WMIN = 1e-06 WMAX = 1e-05
+ level = 54
+ version = 4.5
+ toxm = 1.16e-08
.ends made_up_nfet

* A model subcircuit with a plain model and no bin.
.subckt binless_nfet d g s b
Mbinless_nfet d g s b binless_nfet_model l = 1 w = 1
.model binless_nfet_model nmos level = 54 lmin = 1e-06 lmax = 2e-06
.ends binless_nfet
