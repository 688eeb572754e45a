// ============================================================================
// missing_pin.v  nand with its second input left off
// ============================================================================

module missing(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .Y(y)
  );
endmodule
