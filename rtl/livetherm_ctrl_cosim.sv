// ============================================================================
// livetherm_ctrl_cosim.sv  controller top for ngspice d_cosim
// ============================================================================

// The d_cosim bridge reads the timescale of its top module, and the
// controller carries none, so this file must be compiled ahead of it.
`timescale 1ns / 1ps

// Ports keep the order of livetherm_ctrl. The Icarus bridge takes inputs
// and then outputs in declaration order, each vector MSB first, which is
// the order of the SPICE subcircuit.
module livetherm_ctrl_cosim (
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

  // The bridge sets every input to 0 before any process has started, so a
  // reset held from time 0 makes no edge and the registers stay unknown.
  // The reset is therefore kept high for the first nanosecond and then
  // follows the port, which gives the asynchronous reset its falling edge.
  logic reset_armed;
  logic reset_n;

  initial begin
    reset_armed = 1'b0;
    #1 reset_armed = 1'b1;
  end

  assign reset_n = rst_n | !reset_armed;

  livetherm_ctrl controller (
    .clk_p     (clk_p),
    .clk_n     (clk_n),
    .rst_n     (reset_n),
    .length    (length),
    .code      (code),
    .done      (done),
    .cal_done  (cal_done),
    .trim_code (trim_code),
    .trim      (trim),
    .swap      (swap),
    .chop      (chop)
  );

endmodule
