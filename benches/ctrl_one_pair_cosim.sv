// ============================================================================
// ctrl_one_pair_cosim.sv  d_cosim controller with its search cut short
// ============================================================================

`timescale 1ns / 1ps

// The sensor, steering and power benches read the first conversion and
// not the search. This testbench wrapper holds the controller's pair
// counter at the neighbour pair, so one A and B pair runs after the wait,
// and holds the code that pair falls back to at 16. The first conversion
// then starts 14 ring P periods after reset at LENGTH 4 and 5, with TRIM
// at 16.
module ctrl_one_pair_cosim (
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

  livetherm_ctrl_cosim product (.*);

  initial begin
    force product.controller.pair      = 3'd5;
    force product.controller.best_code = 5'd16;
  end

endmodule
