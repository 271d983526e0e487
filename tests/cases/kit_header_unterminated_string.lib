/*
 * Made-up kit header for the KitHeader tests.
 * Values differ from one another so a swapped field is caught.
 */
library ("made_up_kit__tt_027C_1v20") {
  define(def_sim_opt,library,string);
  technology("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ps;
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1.000000, \
    "ff");
  revision : 1.0;
  default_max_transition : 1500.0; /* ps */
  operating_conditions ("tt_027C_1v20") {
    process : 1.0;
    temperature : 27.0;
    voltage : 1.2;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_027C_1v20";
  lu_table_template ("del_1_2_2") {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
    variable_2 : total_output_net_capacitance;
    index_2 ("1, \
              2");
  }
  voltage_map("VPWR", 1.2);
  voltage_map("VGND", 0.0);
  input_threshold_pct_rise : 45.0;
  input_threshold_pct_fall : 55.0;
  output_threshold_pct_rise : 40.0;
  output_threshold_pct_fall : 60.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 15.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_upper_threshold_pct_fall : 85.0;
  slew_derate_from_library : 0.5;
  nom_process : 1.0;
  nom_temperature : 27.0;
  nom_voltage : 1.2;
  cell ("made_up_inv") {
    this body is not read ( { "
    time_unit : ;
  }
}
