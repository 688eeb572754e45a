// ============================================================================
// escaped_names.v  Yosys escaped identifiers on internal nets
// ============================================================================

module names(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire \u_core.state[2] ;
  wire \$auto$alumacc.cc:485$12 ;
  wire [1:0] \u_core.next ;
  wire tie;
  sky130_fd_sc_hd__dfrtp_1 \u_core.state_reg[2] (
    .CLK(clk),
    .D(\u_core.next [1]),
    .Q(\u_core.state[2] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _07_ (
    .A(\u_core.state[2] ),
    .B(tie),
    .Y(\$auto$alumacc.cc:485$12 )
  );
  sky130_fd_sc_hd__inv_1 _08_ (
    .A(\$auto$alumacc.cc:485$12 ),
    .Y(\u_core.next [1])
  );
  sky130_fd_sc_hd__inv_1 _09_ (
    .A(\u_core.next [1]),
    .Y(\u_core.next [0])
  );
  sky130_fd_sc_hd__inv_1 _10_ (
    .A(\u_core.next [0]),
    .Y(q)
  );
  sky130_fd_sc_hd__conb_1 _11_ (
    .HI(tie)
  );
endmodule
