// ============================================================================
// livetherm_ctrl_bits.sv  bus ports for the gate netlist
// ============================================================================

// The synthesised netlist has its ports split to bits, so the testbench
// reaches it through this module.
module livetherm_ctrl_bits (
  input  logic        clk_p,
  input  logic        clk_n,
  input  logic        rst_n,
  input  logic [3:0]  length,
  output logic [15:0] code,
  output logic        done,
  output logic        cal_done,
  output logic [4:0]  trim_code,
  output logic [4:0]  trim,
  output logic        swap,
  output logic        chop
);

  livetherm_ctrl gates (
    .clk_p (clk_p),
    .clk_n (clk_n),
    .rst_n (rst_n),
    .\length[0] (length[0]),
    .\length[1] (length[1]),
    .\length[2] (length[2]),
    .\length[3] (length[3]),
    .\code[0] (code[0]),
    .\code[1] (code[1]),
    .\code[2] (code[2]),
    .\code[3] (code[3]),
    .\code[4] (code[4]),
    .\code[5] (code[5]),
    .\code[6] (code[6]),
    .\code[7] (code[7]),
    .\code[8] (code[8]),
    .\code[9] (code[9]),
    .\code[10] (code[10]),
    .\code[11] (code[11]),
    .\code[12] (code[12]),
    .\code[13] (code[13]),
    .\code[14] (code[14]),
    .\code[15] (code[15]),
    .done (done),
    .cal_done (cal_done),
    .\trim_code[0] (trim_code[0]),
    .\trim_code[1] (trim_code[1]),
    .\trim_code[2] (trim_code[2]),
    .\trim_code[3] (trim_code[3]),
    .\trim_code[4] (trim_code[4]),
    .\trim[0] (trim[0]),
    .\trim[1] (trim[1]),
    .\trim[2] (trim[2]),
    .\trim[3] (trim[3]),
    .\trim[4] (trim[4]),
    .swap (swap),
    .chop (chop)
  );

endmodule
