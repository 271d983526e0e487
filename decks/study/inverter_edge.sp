* The hd inverter at transistor level, one edge each way into 2 pF
* ============================================================
* inverter_edge.sp  Transistor-level reference of the solver's figures
* ============================================================
* Run from the repository root: ngspice -b decks/study/inverter_edge.sp
* A ramps 0 to 1.8 V and back in 166.67 ps each (100 ps from 20 % to 80 %),
* each level held 20 ns, into 2 pF on Y at a 1 ps step: the input and load
* of flows/solve_edge.tcl MODEL negative_unate 2e-12 100e-12 20e-9 (doc/solver.rst,
* section 6). Delays at half of 1.8 V, slews from 20 % to 80 %. Not run in CI.
.options klu
.lib '/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice' tt
.include '/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
.temp 25

vvpwr VPWR 0 1.8
vvgnd VGND 0 0
va A 0 pwl(0 0 20n 0 20.16667n 1.8 40.16667n 1.8 40.33333n 0)
xinv A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_2
cload Y 0 2p

.control
set num_threads=1
tran 1p 60.33333n
meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
meas tran fall_slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran rise_slew trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
quit
.endc
.end
