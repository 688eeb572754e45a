// ============================================================================
// livetherm_ctrl.sv  ratio counter and steering sequence
// ============================================================================

module livetherm_ctrl (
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

  // --------------------------------------------------------------------------
  // Stage lengths
  // --------------------------------------------------------------------------

  logic [3:0]  clamped_length;
  logic [11:0] quarter_mask;
  logic [11:0] warm_mask;

  always_comb begin
    if (length < 4'd4)       clamped_length = 4'd4;
    else if (length > 4'd14) clamped_length = 4'd14;
    else                     clamped_length = length;
  end

  assign quarter_mask = 12'hfff >> (4'd14 - clamped_length);
  assign warm_mask    = (clamped_length < 4'd8) ? 12'h003
                                                : 12'hfff >> (5'd18 - clamped_length);

  // --------------------------------------------------------------------------
  // Ring P period counter
  // --------------------------------------------------------------------------

  logic [11:0] period;
  logic        last;
  logic        warm;
  logic        half;
  logic        phase;

  assign last = &(period | ~(warm ? warm_mask : quarter_mask));

  always_ff @(posedge clk_p or negedge rst_n)
    if (!rst_n) period <= '0;
    else        period <= last ? '0 : period + 12'd1;

  // --------------------------------------------------------------------------
  // Stage register
  // --------------------------------------------------------------------------

  // Quarters run half, swap, chop through 000, 100, 010, 011. Every next
  // state depends on this register alone, so the gated clock cannot race
  // the period counter.
  logic stage_clock;

  sky130_fd_sc_hd__dlclkp_1 stage_gate (
    .CLK  (clk_p),
    .GATE (last),
    .GCLK (stage_clock)
  );

  always_ff @(posedge stage_clock or negedge rst_n)
    if (!rst_n) begin
      warm  <= 1'b1;
      phase <= 1'b0;
      half  <= 1'b0;
      swap  <= 1'b0;
      chop  <= 1'b0;
    end else begin
      warm  <= 1'b0;
      phase <= phase ^ (warm | chop);
      half  <= !warm & !half & !swap;
      swap  <= !warm & (half | (swap & !chop));
      chop  <= !warm & swap & !chop;
    end

  // --------------------------------------------------------------------------
  // Done pulse
  // --------------------------------------------------------------------------

  // The first window opens on warm-up counts, so armed holds off its result.
  // Both flops change on the second ring P edge of a window, after the
  // boundary has passed the synchroniser and the code has settled.
  logic armed;
  logic report_clock;

  sky130_fd_sc_hd__dlclkp_1 report_gate (
    .CLK  (clk_p),
    .GATE (done | (period == 12'd1 && !warm && !half && !swap)),
    .GCLK (report_clock)
  );

  always_ff @(posedge report_clock or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0;
      done  <= 1'b0;
    end else begin
      armed <= 1'b1;
      done  <= armed & !done;
    end

  // --------------------------------------------------------------------------
  // Ring N counter
  // --------------------------------------------------------------------------

  // The boundary is taken between the two synchroniser stages. The first
  // stage is read half a ring N period or more after its edge, which leaves
  // it ample time to settle.
  logic        sync_first;
  logic        sync_second;
  logic        boundary;
  logic [15:0] count;

  assign boundary = sync_first ^ sync_second;

  always_ff @(posedge clk_n or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      count       <= '0;
    end else begin
      sync_first  <= phase;
      sync_second <= sync_first;
      count       <= boundary ? 16'd1 : count + 16'd1;
    end

  // --------------------------------------------------------------------------
  // Code register
  // --------------------------------------------------------------------------

  // Loaded on the falling ring N edge, half a period clear of the counter.
  logic code_clock;

  sky130_fd_sc_hd__dlclkp_1 code_gate (
    .CLK  (~clk_n),
    .GATE (boundary & armed),
    .GCLK (code_clock)
  );

  always_ff @(posedge code_clock or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= count;

  // --------------------------------------------------------------------------
  // Calibration outputs
  // --------------------------------------------------------------------------

  assign trim      = 5'd16;
  assign trim_code = 5'd16;
  assign cal_done  = 1'b0;

endmodule
