/* ============================================================
   abc_padding.lib  Stand-in cells that let ABC load one inverter
   ============================================================ */

/* ABC refuses a Liberty library with fewer than three cell classes, and
   it checks every file on its own before merging. These cells make up the
   count. Their area is huge so the mapper never picks them, and
   run_yosys.sh fails if one reaches the netlist anyway. */

library ("cupring_abc_padding") {
  delay_model                 : table_lookup;
  time_unit                   : "1ns";
  voltage_unit                : "1V";
  current_unit                : "1mA";
  capacitive_load_unit (1, "pf");

  cell ("cupring_padding_buf") {
    area : 1000;
    pin ("A") { direction : input;  capacitance : 0.004; }
    pin ("Y") { direction : output; function : "A"; }
  }

  cell ("cupring_padding_nand2") {
    area : 1000;
    pin ("A") { direction : input;  capacitance : 0.004; }
    pin ("B") { direction : input;  capacitance : 0.004; }
    pin ("Y") { direction : output; function : "!(A&B)"; }
  }

  cell ("cupring_padding_nor2") {
    area : 1000;
    pin ("A") { direction : input;  capacitance : 0.004; }
    pin ("B") { direction : input;  capacitance : 0.004; }
    pin ("Y") { direction : output; function : "!(A|B)"; }
  }
}
