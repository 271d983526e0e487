# Configuration of the made-up cell whose netlist is back-annotated
create_operating_condition tt
set_opc_process     tt [subst {{.lib '$::case_folder/../nldm/models.lib' tt}}]
add_opc_supplies    tt vdd 1.8
add_opc_grounds     tt vss 0.0
set_opc_temperature tt 25

pintype default {
  set logic_high_name      vdd
  set logic_low_name       vss
  set logic_high_threshold 0.8
  set logic_low_threshold  0.2
  set prop_delay_level     0.5
  set explicit_points_slew {20e-12 200e-12}
  set explicit_points_load {10e-15 100e-15}
}
