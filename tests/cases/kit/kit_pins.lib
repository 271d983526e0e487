/* Made-up kit Liberty for test_kit_table: pin capacitance in units of 10 fF,
   one pin without it and three with a garbled value. */
library ("kit_pins") {
  time_unit : "1ns";
  capacitive_load_unit(10, "ff");
  cell ("pins") {
    pin (A) {
      direction : input;
      capacitance : 0.25;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : VSSD;
    }
    pin (TWO) {
      direction : input;
      capacitance : 0.1 0.2;
    }
    pin (WORD) {
      direction : input;
      capacitance : 0.3pf;
    }
    pin (ZERO) {
      direction : input;
      capacitance : 0.0;
    }
    bus (D) {
      pin ("D[0]") {
        direction : input;
        capacitance : 0.5;
      }
    }
  }
}
