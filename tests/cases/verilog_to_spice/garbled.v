// ============================================================================
// garbled.v  instance with a connection list cut short
// ============================================================================

module garbled(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 g1 (
    .A(a)
    .Y(y)
  );
endmodule
