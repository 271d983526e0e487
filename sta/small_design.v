// ============================================================
// small_design.v  Behavioural logic needing only an inverter
// ============================================================

module small_design (input a, b, output y, z);
  assign y = ~a;
  assign z = ~(~b);
endmodule
