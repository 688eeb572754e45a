// ============================================================================
// bus_ports.v  bus port and split port bits
// ============================================================================

module buses(\code[0] , \code[1] , length);
  input [3:0] length;
  wire [3:0] length;
  output \code[0] ;
  wire \code[0] ;
  output \code[1] ;
  wire \code[1] ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(length[2]),
    .B(length[0]),
    .Y(\code[1] )
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(length[3]),
    .Y(\code[0] )
  );
endmodule
