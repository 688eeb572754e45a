// ============================================================================
// two_cells.v  nand and inverter pair
// ============================================================================

module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .Y(y),
    .A(n1)
  );
endmodule
