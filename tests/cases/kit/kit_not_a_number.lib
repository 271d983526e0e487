/* Made-up kit Liberty for test_kit_table: a value of cell_fall is not a number */
library ("bad") {
  time_unit : "1ns";
  capacitive_load_unit(1, "pf");
  lu_table_template ("t") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell ("c") {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise ("t") { index_1("1, 2"); index_2("1, 2"); values("1, 2", "3, 4"); }
        cell_fall ("t") {
          index_1("1, 2");
          index_2("1, 2");
          values("1, 2", \
                 "3, 4x");
        }
        rise_transition ("t") { index_1("1, 2"); index_2("1, 2"); values("1, 2", "3, 4"); }
        fall_transition ("t") { index_1("1, 2"); index_2("1, 2"); values("1, 2", "3, 4"); }
      }

    }
  }
}
