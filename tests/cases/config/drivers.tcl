# Pin types of every built driver mode
source [file dirname [info script]]/good.tcl
source [file dirname [info script]]/../../fixtures/driver_pwl_reference.tcl

pintype reference -parent base {
  set driver_mode     custom
  set driver_pwl_rise $::driver_pwl_rise
  set driver_pwl_fall $::driver_pwl_fall
}

pintype perslew -parent base {
  set driver_mode          custom-perslew
  set explicit_points_slew {1e-10 2e-10}
  set driver_pwl_rise      {2e-10 {0 0 0.5 0.9 1 1} 1e-10 {0 0 0.5 0.1 1 1}}
  set driver_pwl_fall      {1e-10 {0 1 1 0} 2e-10 {0 1 0.5 0.2 1 0}}
}

pintype both -parent base {
  set explicit_points_slew {1e-12 5e-12}
}

# A second condition whose grids differ
create_operating_condition ss
set_opc_process     ss ".lib '$here/models.lib' tt"
add_opc_supplies    ss vdd 1.60 vddio 3.00
add_opc_grounds     ss vss 0.0
set_opc_temperature ss 100

pintype per_corner -parent base {
  set explicit_points_load     {1e-15 2e-15}
  set explicit_points_load(ss) {3e-15 4e-15}
  set numsteps_slew(ss)        2
  set smallest_slew(ss)        2e-12
  set largest_slew(ss)         8e-12
}

pintype per_corner_child -parent per_corner {
  set explicit_points_load {5e-15 6e-15}
}

pintype mixed -parent base {
  set explicit_points_slew(ss) {3e-12 6e-12}
}

# The made-up driver with the ports of an hd buffer
import_driver rc_driver -netlist $here/../driver/rc_driver.spice -kit_library test_lib \
              -input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}

pintype active -parent base {
  set driver_mode      active
  set driver           rc_driver
  set driver_rise_time 10e-12
  set driver_fall_time 20e-12
}
