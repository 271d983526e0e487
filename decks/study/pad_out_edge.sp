* The whole plain pad at transistor level, one rising OUT edge into 2 pF
* ============================================================
* pad_out_edge.sp  Cost of one pad edge at transistor level, a study
* ============================================================
* Run from the repository root after make lib: ngspice -b decks/study/pad_out_edge.sp
* OUT rises 0 to 1.8 V in 166.67 ps (100 ps from 20 % to 80 %) at 0.1 ns,
* 2 pF on PAD, the NLDM deck's ties, a 10 ps step to 6.5 ns: the run of
* doc/budget.rst section 10 against which the solver's cost is set. Not
* run in CI.
.options klu
.lib '/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice' tt
.include 'build/netlist/tt/sky130_fd_io__top_gpiov2.spice'
.temp 25

vVCCD VCCD 0 1.8
vVCCHIB VCCHIB 0 1.8
vVDDIO VDDIO 0 3.3
vVDDIO_Q VDDIO_Q 0 3.3
vVDDA VDDA 0 3.3
vVSWITCH VSWITCH 0 3.3
vVSSD VSSD 0 0
vVSSIO VSSIO 0 0
vVSSIO_Q VSSIO_Q 0 0
vVSSA VSSA 0 0
vDM_2_ DM_2_ 0 1.8
vDM_1_ DM_1_ 0 1.8
vDM_0_ DM_0_ 0 0
vSLOW SLOW 0 0
vINP_DIS INP_DIS 0 0
vHLD_H_N HLD_H_N 0 3.3
vENABLE_H ENABLE_H 0 3.3
vENABLE_INP_H ENABLE_INP_H 0 0
vENABLE_VDDA_H ENABLE_VDDA_H 0 3.3
vENABLE_VSWITCH_H ENABLE_VSWITCH_H 0 0
vENABLE_VDDIO ENABLE_VDDIO 0 1.8
vHLD_OVR HLD_OVR 0 0
vIB_MODE_SEL IB_MODE_SEL 0 0
vVTRIP_SEL VTRIP_SEL 0 0
vANALOG_EN ANALOG_EN 0 0
vANALOG_POL ANALOG_POL 0 0
vANALOG_SEL ANALOG_SEL 0 0
vrail_vss rail_vss 0 0
rAMUXBUS_A AMUXBUS_A rail_vss 1000000
rAMUXBUS_B AMUXBUS_B rail_vss 1000000
vOE_N OE_N 0 0

vin OUT 0 pwl(0 0 0.1n 0 0.26667n 1.8)
xdut AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM_2_ DM_1_ DM_0_ ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL sky130_fd_io__top_gpiov2
cload PAD 0 2p

.control
set num_threads=1
save OUT PAD
tran 10p 6.5n 0 10p
meas tran pad_rise trig v(OUT) val=0.9 rise=1 targ v(PAD) val=1.65 rise=1
meas tran pad_rise_slew trig v(PAD) val=0.66 rise=1 targ v(PAD) val=2.64 rise=1
quit
.endc
.end
