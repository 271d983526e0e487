# Good configuration: one condition, a parent pin type and a child
set here [file dirname [info script]]

create_operating_condition tt
set_opc_process     tt ".lib '$here/models.lib' tt"
add_opc_supplies    tt vdd 1.80 vddio 3.30
add_opc_grounds     tt vss 0.0
set_opc_temperature tt 25
set_opc_kit_liberty tt test_lib $here/../kit_header_good.lib

pintype base {
  set logic_high_name      vdd
  set logic_low_name       vss
  set logic_high_threshold 0.8
  set logic_low_threshold  0.2
  set prop_delay_level     0.5
  set numsteps_slew        3
  set smallest_slew        1e-12
  set largest_slew         100e-12
  set explicit_points_load {1e-15 4e-15 9e-15}
}

pintype late -parent base {
  set prop_delay_level 0.6
}
