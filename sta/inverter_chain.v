// ============================================================
// inverter_chain.v  Three inverters in series for timing
// ============================================================

module inverter_chain (input a, output y);
  wire n1, n2;

  sky130_fd_sc_hd__inv_2 u1 (.A(a),  .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_2 u3 (.A(n2), .Y(y));
endmodule
