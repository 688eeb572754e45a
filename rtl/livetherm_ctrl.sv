// ============================================================================
// livetherm_ctrl.sv  trim search, ratio counter and steering sequence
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
  // Stages
  // --------------------------------------------------------------------------

  localparam logic [3:0] SETTLE     = 4'd0;
  localparam logic [3:0] NORMAL     = 4'd1;
  localparam logic [3:0] SWAPPED    = 4'd2;
  localparam logic [3:0] CHOPPED    = 4'd3;
  localparam logic [3:0] TURNAROUND = 4'd4;
  localparam logic [3:0] QUARTER_1  = 4'd5;
  localparam logic [3:0] QUARTER_2  = 4'd6;
  localparam logic [3:0] QUARTER_3  = 4'd7;
  localparam logic [3:0] QUARTER_4  = 4'd8;

  localparam logic [2:0] LAST_PAIR  = 3'd5;

  logic [3:0] stage;
  logic [3:0] next_stage;
  logic [2:0] pair;

  // --------------------------------------------------------------------------
  // Stage lengths
  // --------------------------------------------------------------------------

  logic [3:0]  clamped_length;
  logic [11:0] quarter_mask;
  logic [11:0] window_mask;
  logic [11:0] settle_mask;
  logic [11:0] stage_mask;

  always_comb begin
    if (length < 4'd4)       clamped_length = 4'd4;
    else if (length > 4'd14) clamped_length = 4'd14;
    else                     clamped_length = length;
  end

  assign quarter_mask = 12'hfff >> (4'd14 - clamped_length);
  assign window_mask  = (clamped_length < 4'd8) ? 12'hfff >> (5'd15 - clamped_length) : 12'h7ff;
  assign settle_mask  = (clamped_length < 4'd8) ? 12'h003 : 12'h01f;

  always_comb
    case (stage)
      SETTLE:           stage_mask = settle_mask;
      NORMAL:           stage_mask = window_mask;
      SWAPPED, CHOPPED: stage_mask = window_mask >> 1;
      TURNAROUND:       stage_mask = 12'h001;
      default:          stage_mask = quarter_mask;
    endcase

  // --------------------------------------------------------------------------
  // Ring P period counter
  // --------------------------------------------------------------------------

  logic [11:0] period;
  logic        last;

  assign last = &(period | ~stage_mask);

  always_ff @(posedge clk_p or negedge rst_n)
    if (!rst_n) period <= '0;
    else        period <= last ? '0 : period + 12'd1;

  // --------------------------------------------------------------------------
  // Stage sequence
  // --------------------------------------------------------------------------

  // The count of a B window passes the synchroniser only after the window
  // has closed. The swapped state is therefore held for a turnaround of two
  // ring P periods, whose count is dropped, and the next trial code starts
  // together with its A window.
  always_comb
    case (stage)
      SETTLE:     next_stage = NORMAL;
      NORMAL:     next_stage = SWAPPED;
      SWAPPED:    next_stage = CHOPPED;
      CHOPPED:    next_stage = TURNAROUND;
      TURNAROUND: next_stage = (pair == LAST_PAIR) ? QUARTER_1 : NORMAL;
      QUARTER_1:  next_stage = QUARTER_2;
      QUARTER_2:  next_stage = QUARTER_3;
      QUARTER_3:  next_stage = QUARTER_4;
      default:    next_stage = QUARTER_1;
    endcase

  // --------------------------------------------------------------------------
  // Trial arithmetic
  // --------------------------------------------------------------------------

  logic [13:0] count_a;
  logic [13:0] count_b;
  logic [13:0] distance;
  logic [13:0] best_distance;
  logic [4:0]  best_code;
  logic        cleared;
  logic        higher;
  logic        take_neighbour;
  logic [4:0]  select;
  logic [4:0]  next_trim;

  assign higher   = count_a > count_b;
  assign distance = higher ? count_a - count_b : count_b - count_a;
  assign select   = 5'b10000 >> pair;

  // A > B clears the bit under trial and a tie keeps it. Code 31 with its bit
  // kept has no upper neighbour, so 31 is counted again. In the neighbour
  // choice a tie keeps the code that the bit decisions returned.
  assign take_neighbour = cleared ? distance <= best_distance : distance < best_distance;

  always_comb
    if (pair == LAST_PAIR)
      next_trim = take_neighbour ? trim : best_code;
    else if (pair == LAST_PAIR - 3'd1)
      next_trim = higher ? trim - 5'd1 : (&trim ? trim : trim + 5'd1);
    else
      next_trim = (higher ? trim & ~select : trim) | (select >> 1);

  // --------------------------------------------------------------------------
  // Stage and search registers
  // --------------------------------------------------------------------------

  // Every register here loads at the last ring P edge of a stage and reads
  // only registers of this clock, the held counts and LENGTH. Nothing comes
  // from the period counter, so the gated clock cannot race it.
  logic stage_clock;
  logic phase;
  logic hold_a;
  logic hold_b;

  sky130_fd_sc_hd__dlclkp_1 stage_gate (
    .CLK  (clk_p),
    .GATE (last),
    .GCLK (stage_clock)
  );

  always_ff @(posedge stage_clock or negedge rst_n)
    if (!rst_n) begin
      stage  <= SETTLE;
      phase  <= 1'b0;
      swap   <= 1'b0;
      chop   <= 1'b0;
      hold_a <= 1'b0;
      hold_b <= 1'b0;
    end else begin
      stage  <= next_stage;
      phase  <= phase ^ (next_stage == NORMAL || next_stage == SWAPPED ||
                         next_stage == TURNAROUND || next_stage == QUARTER_1);
      swap   <= next_stage == SWAPPED || next_stage == CHOPPED || next_stage == TURNAROUND ||
                next_stage == QUARTER_3 || next_stage == QUARTER_4;
      chop   <= next_stage == CHOPPED || next_stage == TURNAROUND || next_stage == QUARTER_4;
      hold_a <= next_stage == SWAPPED || next_stage == CHOPPED;
      hold_b <= next_stage == TURNAROUND;
    end

  always_ff @(posedge stage_clock or negedge rst_n)
    if (!rst_n) begin
      pair          <= '0;
      trim          <= 5'd16;
      trim_code     <= 5'd16;
      best_code     <= '0;
      best_distance <= '0;
      cleared       <= 1'b0;
      cal_done      <= 1'b0;
    end else if (stage == TURNAROUND) begin
      pair <= pair + 3'd1;
      trim <= next_trim;
      if (pair == LAST_PAIR - 3'd1) begin
        best_code     <= trim;
        best_distance <= distance;
        cleared       <= higher;
      end
      if (pair == LAST_PAIR) begin
        trim_code <= next_trim;
        cal_done  <= 1'b1;
      end
    end

  // --------------------------------------------------------------------------
  // Done pulse
  // --------------------------------------------------------------------------

  // The first conversion window opens on the turnaround's counts, so armed
  // holds off its result. Both flops change on the second ring P edge of a
  // window, after the boundary has passed the synchroniser and the code has
  // settled.
  logic armed;
  logic report_clock;

  sky130_fd_sc_hd__dlclkp_1 report_gate (
    .CLK  (clk_p),
    .GATE (done | (period == 12'd1 && stage == QUARTER_1)),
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
  // Held counts
  // --------------------------------------------------------------------------

  // Each register loads on the falling ring N edge, half a period clear of
  // the counter. The stage that follows a window lasts two ring P periods or
  // more, so hold_a, hold_b and armed stay steady until the load, and the
  // search reads the counts two ring P edges after the window closes. Both
  // margins need ring N to be the faster ring.
  logic code_clock;
  logic count_a_clock;
  logic count_b_clock;

  sky130_fd_sc_hd__dlclkp_1 code_gate (
    .CLK  (~clk_n),
    .GATE (boundary & armed),
    .GCLK (code_clock)
  );

  sky130_fd_sc_hd__dlclkp_1 count_a_gate (
    .CLK  (~clk_n),
    .GATE (boundary & hold_a),
    .GCLK (count_a_clock)
  );

  sky130_fd_sc_hd__dlclkp_1 count_b_gate (
    .CLK  (~clk_n),
    .GATE (boundary & hold_b),
    .GCLK (count_b_clock)
  );

  always_ff @(posedge code_clock or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= count;

  always_ff @(posedge count_a_clock or negedge rst_n)
    if (!rst_n) count_a <= '0;
    else        count_a <= count[13:0];

  always_ff @(posedge count_b_clock or negedge rst_n)
    if (!rst_n) count_b <= '0;
    else        count_b <= count[13:0];

endmodule
