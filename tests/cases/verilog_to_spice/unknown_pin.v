// ============================================================================
// unknown_pin.v  inverter with a pin the kit cell lacks
// ============================================================================

module extra(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 g1 (
    .A(a),
    .Z(a),
    .Y(y)
  );
endmodule
