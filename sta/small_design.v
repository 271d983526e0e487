// ============================================================
// small_design.v  A pad and core logic for mapping
// ============================================================

module small_design (input a, b, inout pad, output y, z);
  wire pad_in;

  sky130_fd_io__top_gpiov2 u_pad (.OUT(~a), .OE_N(b), .PAD(pad), .IN(pad_in));

  assign y = ~pad_in;
  assign z = ~(~b);
endmodule
