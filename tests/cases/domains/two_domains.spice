* Made-up two-domain pad for tests/test_domains.cpp. A core inverter on
* VCCD/VSSD feeds a level shifter and a PAD driver on VDDIO/VSSIO two levels
* down, PAD reaches the driver through resistors, and the off clamps on PAD
* go to the core rails so that counting them would show.

.SUBCKT dom_top A OE_N PAD Y LOAD BOTH BOTH_GND ONLY_N NC TIE VCCD VSSD
+ VDDIO VSSIO
*.PININFO A:I OE_N:I PAD:B Y:O LOAD:O BOTH:I BOTH_GND:I ONLY_N:I NC:I
*.PININFO TIE:O VCCD:B VSSD:B VDDIO:B VSSIO:B
Xcore A a_n VCCD VSSD dom_inv
Xio a_n OE_N PAD VCCD VSSD VDDIO
+ VSSIO dom_io
Xrx PAD Y VDDIO VSSIO dom_rx
Xboth_core BOTH both_core VCCD VSSD dom_inv
Xboth_io BOTH both_io VDDIO VSSIO dom_inv
* diode-connected load, which conducts
XPL LOAD LOAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1 l=0.5
XNL LOAD OE_N VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1 l=0.5
Xgnd_core BOTH_GND both_gnd_core VCCD VSSD dom_inv
Xgnd_io BOTH_GND both_gnd_io VCCD VSSIO dom_inv
XNod open_drain ONLY_N VSSD VSSD sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.15
RNC NC nc_end sky130_fd_pr__res_generic_m1 L=1 W=1
Xtie VDDIO TIE dom_res
.ENDS dom_top

.subckt dom_io in oe_n pad vccd vssd vddio vssio
Xls in hi vccd vssd vddio vssio dom_ls
Xen oe_n oe vddio vssio dom_inv
Xdrv hi oe pad vddio vssio dom_drv
* off clamps: gate on the source, directly and through a resistor
Xesd pad vssd vssd vssd sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=20 l=0.6
Xpclamp pad clamp_gate vccd vccd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=10 l=0.5
Rclamp clamp_gate vccd sky130_fd_pr__res_generic_po W=1 L=5
.ends dom_io

.subckt dom_ls in out vccd vssd vddio vssio
Xinv in in_b vccd vssd dom_inv
XN1 x in vssio vssio sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1 l=0.5
XN2 out in_b vssio vssio sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1 l=0.5
XP1 x out vddio vddio sky130_fd_pr__pfet_g5v0d10v5 m=1 w=0.42 l=0.5
XP2 out x vddio vddio sky130_fd_pr__pfet_g5v0d10v5 m=1 w=0.42 l=0.5
.ends dom_ls

* Pull-up: two pfets in series, the upper one's source through a resistor
* Pull-down: the re-pointed ESD nfet that prepare_netlist writes
.subckt dom_drv hi oe pad vddio vssio
Xhi_n hi hi_n vddio vssio dom_inv
Xoe_n oe oe_n vddio vssio dom_inv
XPU1 pad_int hi_n pmid vddio sky130_fd_pr__pfet_g5v0d10v5 m=1 w=10 l=0.5
XPU2 pmid oe_n vddio_r vddio sky130_fd_pr__pfet_g5v0d10v5 m=1 w=10 l=0.5
Rsrc vddio_r vddio sky130_fd_pr__res_generic_m1 L=1 W=1
XPD1 pad_int hi_n nmid vssio cupring_sky130_fd_pr__esd_nfet_g5v0d10v5_widened
+ m=1 w = 20 l = 0.6
XPD2 nmid oe vssio vssio sky130_fd_pr__nfet_g5v0d10v5 m=1 w=10 l=0.5
Xpad pad pad_int dom_res
.ends dom_drv

.subckt dom_rx pad y vddio vssio
Xin pad rx_n vddio vssio dom_inv
XP out rx_n src vddio sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2 l=0.5
Rsrc src vddio sky130_fd_pr__res_generic_nd L=1 W=1
XN out rx_n vssio vssio sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1 l=0.5
Xout out y dom_res
.ends dom_rx

* Resistors only, like sky130_fd_io__res75only_small
.subckt dom_res a b
XR1 a m sky130_fd_pr__res_generic_po W=2 L=3 m=1
XR2 m b sky130_fd_pr__res_generic_po W=2 L=3 m=1
.ends dom_res

.subckt dom_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15
.ends dom_inv
