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
