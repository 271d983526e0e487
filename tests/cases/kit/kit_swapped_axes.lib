/* Made-up kit Liberty for test_kit_table: cell_fall uses a template of load
   by slew, the transpose of the other tables. */
library ("bad") {
  time_unit : "1ns";
  capacitive_load_unit(1, "pf");
  lu_table_template ("t") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  lu_table_template ("load_by_slew") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell ("c") {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise ("t") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
        cell_fall ("load_by_slew") { index_1("1, 2, 3"); index_2("1, 2"); values("1, 4", "2, 5", "3, 6"); }
        rise_transition ("t") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
        fall_transition ("t") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
      }
    }
  }
}
