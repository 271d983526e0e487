/* Made-up kit Liberty for test_kit_table: picosecond and femtofarad units,
   so every value read is scaled to seconds and farads. */
library ("kit_small") {
  delay_model : "table_lookup";
  time_unit : "1ps";
  capacitive_load_unit(1.000000, \
    "ff");
  lu_table_template ("del_2_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2");
    index_2("1, 2, 3");
  }
  cell ("other") {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("9, 9, 9", "9, 9, 9"); }
      }
    }
  }
  cell ("toy") {
    area : 4.0;
    pin (A) { direction : input; capacitance : 2.5; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : combinational;
        cell_rise ("del_2_3") {
          index_1("10, 20");
          index_2("1, 2, 4");
          values("100, 110, 130", \
                 "200, 210, 230");
        }
        cell_fall ("del_2_3") {
          index_1("10, 20");
          index_2("1, 2, 4");
          values("50, 55, 65", "60, 65, 75");
        }
        rise_transition ("del_2_3") {
          index_1("10, 20");
          index_2("1, 2, 4");
          values("30, 40, 60", "35, 45, 65");
        }
        fall_transition ("del_2_3") {
          index_1("10, 20");
          index_2("1, 2, 4");
          values("20, 25, 35", "22, 27, 37");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        when : "( B & !C )";
        cell_rise ("del_2_3") { index_1("5, 15"); index_2("1, 3, 9"); values("1, 2, 3", "4, 5, 6"); }
        cell_fall ("del_2_3") { index_1("5, 15"); index_2("1, 3, 9"); values("7, 8, 9", "10, 11, 12"); }
        rise_transition ("del_2_3") { index_1("5, 15"); index_2("1, 3, 9"); values("13, 14, 15", "16, 17, 18"); }
        fall_transition ("del_2_3") { index_1("5, 15"); index_2("1, 3, 9"); values("19, 20, 21", "22, 23, 24"); }
      }
      timing () {
        related_pin : "EN";
        timing_type : "three_state_enable";
        when : "A";
        cell_rise ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
        rise_transition (scalar) { values("0.0"); }
      }
    }
    bus (D) {
      pin ("D[1]") {
        timing () {
          related_pin : "A";
          cell_rise ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
          cell_fall ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
          rise_transition ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); }
          fall_transition ("del_2_3") { index_1("1, 2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 7, 9"); }
        }
      }
    }
  }
}
