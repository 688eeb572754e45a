// ============================================================================
// livetherm_ctrl_tb.sv  ratio count, sequence and reset testbench
// ============================================================================

`timescale 1ns / 1ps

`ifndef DUT
`define DUT livetherm_ctrl
`endif

module livetherm_ctrl_tb;

  // Ring P period, sample delay after a ring P edge and the allowed lag of a
  // window boundary behind its edge, all in ns
  localparam real PERIOD_P  = 10000.0;
  localparam real SETTLE    = 20.0;
  localparam real GUARD     = 5.0;
  localparam int  MAX_RISES = 60000;

  logic        clk_p  = 1'b0;
  logic        clk_n  = 1'b0;
  logic        rst_n;
  logic [3:0]  length = 4'd4;
  logic [15:0] code;
  logic        done;
  logic        cal_done;
  logic [4:0]  trim_code;
  logic [4:0]  trim;
  logic        swap;
  logic        chop;

  `DUT dut (
    .clk_p     (clk_p),
    .clk_n     (clk_n),
    .rst_n     (rst_n),
    .length    (length),
    .code      (code),
    .done      (done),
    .cal_done  (cal_done),
    .trim_code (trim_code),
    .trim      (trim),
    .swap      (swap),
    .chop      (chop)
  );

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int      passed = 0;
  int      failed = 0;
  int      errors;
  int      seed;
  bit      checking = 1'b0;
  realtime last_rise_p = 0.0;
  real     start_n;
  real     period_n;

  task automatic fail(input string message);
    errors++;
    if (errors <= 5)
      $display("    error at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  function real uniform();
    uniform = ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  // Ring N rising edges at or before t
  function automatic int rises_n(input real t);
    rises_n = (t < start_n) ? 0 : $rtoi($floor((t - start_n) / period_n)) + 1;
  endfunction

  // Outputs may move only just after a ring P edge, or on reset
  always @(swap or chop or done)
    if (checking && rst_n && $realtime - last_rise_p > SETTLE)
      fail($sformatf("swap, chop or done moved %0.1f ns after a ring P edge",
                     $realtime - last_rise_p));

  // --------------------------------------------------------------------------
  // Output checks
  // --------------------------------------------------------------------------

  task automatic check_known_outputs();
    if ((^{code, done, cal_done, trim_code, trim, swap, chop}) === 1'bx)
      fail($sformatf("unknown output: code %b done %b cal_done %b trim_code %b trim %b swap %b chop %b",
                     code, done, cal_done, trim_code, trim, swap, chop));
  endtask

  task automatic check_reset_outputs();
    if (code !== 16'd0 || done !== 1'b0 || swap !== 1'b0 || chop !== 1'b0 ||
        trim !== 5'd16 || trim_code !== 5'd16 || cal_done !== 1'b0)
      fail($sformatf("not at reset values: code %0d done %b swap %b chop %b trim %0d trim_code %0d cal_done %b",
                     code, done, swap, chop, trim, trim_code, cal_done));
  endtask

  // Search stage: the trial code may move, the rest stays at reset values
  task automatic check_search_outputs(input int position, input int window);
    if (code !== 16'd0 || done !== 1'b0 || trim_code !== 5'd16 || cal_done !== 1'b0)
      fail($sformatf("search: code %0d done %b trim_code %0d cal_done %b", code, done, trim_code, cal_done));
    if (swap !== (position >= window) || chop !== (position >= window + window / 2))
      fail($sformatf("search period %0d: swap %b chop %b", position, swap, chop));
  endtask

  // --------------------------------------------------------------------------
  // One case
  // --------------------------------------------------------------------------

  // Both rings are driven from absolute edge schedules, so edge times never
  // drift from the nominal periods. A mid-run reset, when asked for, is
  // asserted in the last quarter of conversion reset_after.
  task automatic run_case(input string label, input real ratio, input int length_in,
                          input int conversions, input int case_seed, input int reset_after);
    real     duty_p;
    real     duty_n;
    real     start_p;
    real     time_p;
    real     time_n;
    real     time_sample;
    real     time_assert;
    real     time_release;
    real     time_reset;
    real     time_next;
    real     window_open;
    real     window_close;
    real     expected;
    int      clamped;
    int      periods;
    int      settle;
    int      window;
    int      pair;
    int      warmup;
    int      search_rise;
    int      found;
    int      rises_p;
    int      edges_n;
    int      sample_rise;
    int      open_rise;
    int      checked;
    int      position;
    int      conversion;
    int      lowest;
    int      highest;
    int      pick;
    bit      released;
    bit      sample_due;
    bit      reset_done;
    logic [15:0] previous_code;

    seed     = case_seed;
    errors   = 0;
    period_n = PERIOD_P / ratio;
    clamped  = (length_in < 4) ? 4 : (length_in > 14) ? 14 : length_in;
    periods  = 1 << clamped;
    settle   = (clamped < 8) ? 4 : 32;
    window   = (clamped < 8) ? 1 << (clamped - 3) : 2048;
    pair     = 2 * window + 2;
    warmup   = settle + 6 * pair;

    duty_p  = 0.3 + 0.4 * uniform();
    duty_n  = 0.25 + 0.5 * uniform();
    start_p = $realtime + PERIOD_P * (1.0 + uniform());
    start_n = $realtime + period_n * (1.0 + uniform());

    rst_n        = 1'b0;
    length       = length_in[3:0];
    checking     = 1'b1;
    rises_p      = 0;
    edges_n      = 0;
    checked      = 0;
    released     = 1'b0;
    reset_done   = 1'b0;
    sample_due   = 1'b0;
    open_rise    = -1;
    search_rise  = -1;
    found        = -1;
    time_assert  = 1.0e30;
    time_release = start_p + PERIOD_P * (2.05 + 0.9 * uniform());
    previous_code = 16'd0;

    while (checked < conversions && rises_p < MAX_RISES) begin
      time_p      = clk_p ? start_p + (rises_p - 1 + duty_p) * PERIOD_P : start_p + rises_p * PERIOD_P;
      time_n      = clk_n ? start_n + (edges_n - 1 + duty_n) * period_n : start_n + edges_n * period_n;
      time_sample = sample_due ? last_rise_p + SETTLE : 1.0e30;
      time_reset  = released ? time_assert : time_release;
      pick = 0;
      time_next = time_p;
      if (time_n < time_next)      begin pick = 1; time_next = time_n;      end
      if (time_sample < time_next) begin pick = 2; time_next = time_sample; end
      if (time_reset < time_next)  begin pick = 3; time_next = time_reset;  end
      #(time_next - $realtime);

      case (pick)
        0: begin
          clk_p = !clk_p;
          if (clk_p) begin
            last_rise_p = $realtime;
            sample_rise = rises_p;
            sample_due  = 1'b1;
            rises_p++;
          end
        end
        1: begin
          clk_n = !clk_n;
          if (clk_n) edges_n++;
        end
        2: begin
          sample_due = 1'b0;
          check_known_outputs();
          if (!released || sample_rise < search_rise) begin
            check_reset_outputs();
          end else if (sample_rise < open_rise) begin
            check_search_outputs((sample_rise - search_rise) % pair, window);
          end else begin
            if (found < 0) found = trim_code;
            if (cal_done !== 1'b1 || trim_code !== found[4:0] || trim !== trim_code)
              fail($sformatf("after the search: cal_done %b trim_code %0d trim %0d", cal_done, trim_code, trim));
            position   = (sample_rise - open_rise) % periods;
            conversion = (sample_rise - open_rise) / periods;
            if (swap !== (position >= periods / 2) || chop !== (position >= 3 * periods / 4))
              fail($sformatf("period %0d of conversion %0d: swap %b chop %b", position, conversion, swap, chop));
            if (done !== (conversion >= 1 && position == 2))
              fail($sformatf("period %0d of conversion %0d: done %b", position, conversion, done));
            if (code !== previous_code && !(conversion >= 1 && (position == 1 || position == 2)))
              fail($sformatf("code moved in period %0d of conversion %0d", position, conversion));
            if (conversion >= 1 && position == 2) begin
              window_open  = start_p + (open_rise + (conversion - 1) * periods) * PERIOD_P;
              window_close = window_open + periods * PERIOD_P;
              lowest   = rises_n(window_close - 0.002) - rises_n(window_open + GUARD);
              highest  = rises_n(window_close + GUARD) - rises_n(window_open - 0.002);
              expected = periods * ratio;
              if (code < lowest || code > highest)
                fail($sformatf("code %0d, ring N edges in the window %0d", code, lowest));
              if (code > expected + 1.0 || code < expected - 1.0)
                fail($sformatf("code %0d against M*R %0.3f", code, expected));
              checked++;
              if (reset_after > 0 && checked == reset_after && !reset_done)
                time_assert = $realtime + (3 * periods / 4 - 2 + 0.1 + 0.8 * uniform()) * PERIOD_P;
            end
            previous_code = code;
          end
        end
        3: begin
          if (!released) begin
            rst_n       = 1'b1;
            released    = 1'b1;
            search_rise = rises_p + settle - 1;
            open_rise   = rises_p + warmup - 1;
            found       = -1;
          end else begin
            rst_n         = 1'b0;
            released      = 1'b0;
            reset_done    = 1'b1;
            time_assert   = 1.0e30;
            time_release  = last_rise_p + PERIOD_P * (2.05 + 0.9 * uniform());
            previous_code = 16'd0;
          end
        end
      endcase
    end

    if (checked < conversions)
      fail($sformatf("%0d of %0d conversions seen", checked, conversions));

    checking = 1'b0;
    rst_n    = 1'b0;
    if (errors == 0) passed++;
    else             failed++;
    $display("  %-32s R %6.4f  LENGTH %2d  %0d conversions  %s",
             label, ratio, length_in, conversions, errors == 0 ? "ok" : "FAILED");
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // Reset is asserted as an edge, as the flops need one to leave x
  initial begin
    #0.1 rst_n = 1'b0;
    #10;
    check_known_outputs();
    check_reset_outputs();
    if (errors != 0) begin
      failed++;
      $display("  %-32s %s", "outputs known in reset", "FAILED");
    end else begin
      passed++;
      $display("  %-32s %s", "outputs known in reset", "ok");
    end

    run_case("ratio low",             1.30037, 4, 4, 101, 0);
    run_case("ratio low, long",       1.31371, 8, 2, 102, 0);
    run_case("ratio 1.41",            1.41421, 5, 4, 103, 0);
    run_case("ratio 1.62",            1.61803, 6, 3, 104, 0);
    run_case("ratio near 2",          2.00071, 4, 6, 105, 0);
    run_case("ratio near 2, phase",   1.99937, 4, 6, 106, 0);
    run_case("ratio 2.24",            2.23607, 7, 3, 107, 0);
    run_case("ratio 2.72",            2.71828, 8, 2, 108, 0);
    run_case("ratio 3.14",            3.14159, 4, 6, 109, 0);
    run_case("ratio high",            3.49913, 5, 4, 110, 0);
    run_case("ratio high, long",      3.48127, 8, 2, 111, 0);
    run_case("length 3 clamped",      1.73205, 3, 3, 112, 0);
    run_case("length 0 clamped",      2.64575, 0, 3, 113, 0);
    run_case("length 10 warm-up",     2.44949, 10, 1, 114, 0);
    run_case("length 15 clamped",     2.08167, 15, 1, 115, 0);
    run_case("reset mid-conversion",  1.77245, 5, 3, 116, 1);
    run_case("reset, ratio high",     3.31662, 4, 4, 117, 2);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
