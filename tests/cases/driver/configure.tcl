# Configuration of the made-up RC driver and the made-up RC pin
create_operating_condition tt
set_opc_process     tt [subst {{.lib '$::case_folder/../nldm/models.lib' tt}}]
add_opc_supplies    tt vdd 1.8 vio 3.3
add_opc_grounds     tt vss 0.0
set_opc_temperature tt 25
set_opc_kit_liberty tt made_up $::case_folder/../nldm/kit_header.lib

import_driver rc_driver -netlist $::case_folder/rc_driver.spice -kit_library made_up \
              -input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}

pintype default {
  set logic_high_name      vdd
  set logic_low_name       vss
  set logic_high_threshold 0.8
  set logic_low_threshold  0.2
  set prop_delay_level     0.5
  set explicit_points_slew {100e-12 300e-12}
  set explicit_points_load {10e-15 100e-15}
}

pintype active -parent default {
  set driver_mode      active
  set driver           rc_driver
  set driver_rise_time 10e-12
  set driver_fall_time 10e-12
}

pintype active_waveform -parent active {
  set driver_mode active-waveform
}

# The floor test sets the slews of this pin type before it reads this file
if {![info exists ::floor_slews]} { set ::floor_slews {100e-12 300e-12} }
pintype floor -parent active {
  set explicit_points_slew $::floor_slews
}

pintype active_io -parent active {
  set logic_high_name vio
}
