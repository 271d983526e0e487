* Level shifter latency of the plain pad, OUT to the latch outputs
* ============================================================
* study_latency.sp  Latency of OUT's level shifter and latch, a study
* ============================================================
* Run from the repository root after make lib: ngspice -b decks/study_latency.sp
* OUT steps through 0.01, 0.76 and 1.5 ns slews (20 % to 80 %) into 2.345205 pF
* on PAD in the NLDM deck's mode; each edge's delay to PAD and to both latch
* outputs (DRVHI_H, DRVLO_H_N) crossing half of VDDIO is printed. Not run in CI.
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

vin OUT 0 pulse(0 1.8 0 1p 1p 1n 4n)
cdrv OUT 0 0
xdut AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM_2_ DM_1_ DM_0_ ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL sky130_fd_io__top_gpiov2
cload PAD 0 2.345205p


.control
set num_threads=1
save OUT PAD xdut.xopath_q0.drvhi_h xdut.xopath_q0.xopath_q0.drvlo_h_n
alter @vin[pulse] = [ 0 1.8 5e-11 1.6666666666666667e-11 1.6666666666666667e-11 8e-09 2e-08 ]
tran 1e-11 1.85e-08 0 1e-11
meas tran pad_rise_0 trig v(OUT) val=0.9 rise=1 targ v(PAD) val=1.65 rise=1
meas tran pad_fall_0 trig v(OUT) val=0.9 fall=1 targ v(PAD) val=1.65 fall=1
meas tran hi_rise_0 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=1
meas tran hi_fall_0 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=2
meas tran lo_rise_0 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=1
meas tran lo_fall_0 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=2
alter @vin[pulse] = [ 0 1.8 5e-11 1.2666666666666666e-09 1.2666666666666666e-09 8e-09 2e-08 ]
tran 1e-11 1.85e-08 0 1e-11
meas tran pad_rise_1 trig v(OUT) val=0.9 rise=1 targ v(PAD) val=1.65 rise=1
meas tran pad_fall_1 trig v(OUT) val=0.9 fall=1 targ v(PAD) val=1.65 fall=1
meas tran hi_rise_1 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=1
meas tran hi_fall_1 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=2
meas tran lo_rise_1 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=1
meas tran lo_fall_1 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=2
alter @vin[pulse] = [ 0 1.8 5e-11 2.5e-09 2.5e-09 8e-09 2e-08 ]
tran 1e-11 1.85e-08 0 1e-11
meas tran pad_rise_2 trig v(OUT) val=0.9 rise=1 targ v(PAD) val=1.65 rise=1
meas tran pad_fall_2 trig v(OUT) val=0.9 fall=1 targ v(PAD) val=1.65 fall=1
meas tran hi_rise_2 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=1
meas tran hi_fall_2 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.drvhi_h) val=1.65 cross=2
meas tran lo_rise_2 trig v(OUT) val=0.9 rise=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=1
meas tran lo_fall_2 trig v(OUT) val=0.9 fall=1 targ v(xdut.xopath_q0.xopath_q0.drvlo_h_n) val=1.65 cross=2
quit
.endc
.end
