# ============================================================
# configure.tcl  Operating conditions and pin types
# ============================================================

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set pdk $pdk_root/sky130A
set kit_lib $pdk/libs.ref

# ------------------------------------------------------------
# Operating conditions
# ------------------------------------------------------------
create_operating_condition tt
set_opc_process     tt [subst {{.lib '$pdk/libs.tech/combined/sky130.lib.spice' tt}}]
add_opc_supplies    tt vdd 1.80 vddio 3.30
add_opc_grounds     tt vss 0.0
set_opc_temperature tt 25
set_opc_kit_liberty tt sky130_fd_sc_hd $kit_lib/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set_opc_kit_liberty tt sky130_fd_io    $kit_lib/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib

# ------------------------------------------------------------
# Global options
# ------------------------------------------------------------
set_config_opt active_pvts      {tt}
set_config_opt run_list_maxsize 16
set_config_opt simulator_cmd    ngspice

# ------------------------------------------------------------
# Driver cell of the active driver modes
# ------------------------------------------------------------
import_driver sky130_fd_sc_hd__buf_4 \
    -netlist     $kit_lib/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    -kit_library sky130_fd_sc_hd \
    -input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}

# ------------------------------------------------------------
# Pin types
# ------------------------------------------------------------
pintype default {
  set logic_high_name      vdd
  set logic_low_name       vss
  set logic_high_threshold 0.8
  set logic_low_threshold  0.2
  set prop_delay_level     0.5
  set driver_mode          pwl
}

# Slew and load points are a 3 x 3 subset of the kit's own hd index.
pintype hd_input -parent default {
  set explicit_points_slew {0.01e-9 0.122474e-9 1.5e-9}
}

pintype hd_output -parent default {
  set explicit_points_load {0.0005e-12 0.012873e-12 0.331431e-12}
}

# The pad's points are 3 x 3 subsets of the kit's own tt index. PAD loads
# are external: the kit's index 1.12721, 3.46242 and 15.5797 pF less the
# kit's PAD capacitance of 1.117215 pF, as the kit's index holds the pin's
# own capacitance. Tables that drive PAD are written at the external load
# plus the PAD capacitance measured here.
pintype pad_core_input -parent default {
  set explicit_points_slew {0.01e-9 0.76e-9 1.5e-9}
}

pintype pad_io -parent default {
  set logic_high_name      vddio
  set explicit_points_slew {0.01e-9 4.17e-9 8.34e-9}
  set explicit_points_load {0.009995e-12 2.345205e-12 14.462485e-12}
}

pintype pad_core_output -parent default {
  set explicit_points_load {0.01e-12 0.118509e-12 1.40443e-12}
}
