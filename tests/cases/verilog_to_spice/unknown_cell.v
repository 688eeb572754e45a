// ============================================================================
// unknown_cell.v  instance of a cell the kit lacks
// ============================================================================

module unknown(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_7 g1 (
    .A(a),
    .Y(y)
  );
endmodule
