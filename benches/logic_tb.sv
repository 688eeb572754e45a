// ============================================================================
// logic_tb.sv  controller search, conversion and reset testbench
// ============================================================================

`timescale 1ns / 1ps

`ifndef DUT
`define DUT livetherm_ctrl
`endif

module logic_tb;

  // Time after a ring P rise at which outputs are read, in ns
  localparam real SETTLE   = 20.0;
  localparam int  STATES   = 128;
  localparam int  TRIALS   = 6;
  localparam int  REPORTED = 8;

  logic        clk_p = 1'b0;
  logic        clk_n = 1'b0;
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
  // Case data
  // --------------------------------------------------------------------------

  int  case_index;
  int  length_in;
  int  clamped;
  real phase_p;
  real phase_n;
  real duty_p;
  real duty_n;
  int  stop_rises;
  real stop_fraction;
  int  expected_trim_code;
  int  expected_code;
  int  trials [TRIALS];
  real table_p [STATES];
  real table_n [STATES];

  int settle_length;
  int window;
  int pair_length;
  int warmup;
  int conversion;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;
  int unknowns = 0;
  int reported = 0;
  int case_errors;
  bit sequence_bad;
  bit checking = 1'b0;
  real last_rise_p = 0.0;

  task automatic report(input string message);
    case_errors++;
    if (reported < REPORTED)
      $display("  case %0d at %0.3f us: %s", case_index, $realtime / 1000.0, message);
    reported++;
  endtask

  task automatic check(input bit good, input string message);
    checks++;
    if (!good) begin
      failures++;
      report(message);
    end
  endtask

  function automatic bit unknown_outputs();
    unknown_outputs = (^{code, done, cal_done, trim_code, trim, swap, chop}) === 1'bx;
  endfunction

  // Outputs other than CODE move only just after a ring P rise, or in reset
  always @(swap or chop or done or trim or cal_done or trim_code)
    if (checking && rst_n === 1'b1 && $realtime - last_rise_p > SETTLE)
      sequence_bad = 1'b1;

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------

  // Outputs after rise number rises since RST_N rose
  task automatic expected_state(input int rises, output bit exp_swap, output bit exp_chop,
                                output int exp_trim, output bit exp_cal_done, output bit exp_done);
    int position;
    int pair;
    exp_done = 1'b0;
    if (rises < settle_length) begin
      exp_swap = 1'b0;
      exp_chop = 1'b0;
      exp_trim = 16;
      exp_cal_done = 1'b0;
    end else if (rises < warmup) begin
      pair     = (rises - settle_length) / pair_length;
      position = (rises - settle_length) % pair_length;
      exp_swap = position >= window;
      exp_chop = position >= window + window / 2;
      exp_trim = trials[pair];
      exp_cal_done = 1'b0;
    end else begin
      position = (rises - warmup) % conversion;
      exp_swap = position >= conversion / 2;
      exp_chop = position >= 3 * conversion / 4;
      exp_trim = expected_trim_code;
      exp_cal_done = 1'b1;
      exp_done = rises - warmup >= conversion && position == 2;
    end
  endtask

  // --------------------------------------------------------------------------
  // One case
  // --------------------------------------------------------------------------

  // Ring P starts a new period at its rise and ring N keeps its phase in
  // cycles, so a state change read SETTLE after a rise is applied from that
  // rise. The vector file keeps every ring N edge well clear of such rises.
  task automatic run_case();
    real     release_time;
    real     stop_time;
    real     cycle_start_p;
    real     period_p;
    real     period_n;
    real     reference_time;
    real     reference_cycles;
    real     target_n;
    real     time_p;
    real     time_n;
    real     time_sample;
    real     time_next;
    int      rises;
    int      pick;
    int      trial_seen;
    bit      sample_due;
    bit      exp_swap;
    bit      exp_chop;
    bit      exp_cal_done;
    bit      exp_done;
    int      exp_trim;
    bit      code_seen;
    bit      cal_done_seen;
    bit      cal_done_good;
    bit      trials_good [TRIALS];
    logic [6:0] state_bits;

    case_errors   = 0;
    sequence_bad  = 1'b0;
    code_seen     = 1'b0;
    cal_done_seen = 1'b0;
    cal_done_good = 1'b1;
    trial_seen    = 0;
    for (int i = 0; i < TRIALS; i++) trials_good[i] = 1'b1;

    // Rings at their start phases, state TRIM 16, SWAP 0, CHOP 0
    release_time     = $realtime + 1000.0;
    period_p         = table_p[16 * 4];
    period_n         = table_n[16 * 4];
    cycle_start_p    = release_time - phase_p * period_p;
    reference_time   = release_time;
    reference_cycles = phase_n;
    target_n         = (phase_n < duty_n) ? duty_n : 1.0;
    #(release_time - 1.0 - $realtime);
    length = length_in[3:0];
    clk_p  = phase_p < duty_p;
    clk_n  = phase_n < duty_n;
    #1.0;
    rst_n    = 1'b1;
    checking = 1'b1;

    rises      = 0;
    sample_due = 1'b0;
    stop_time  = 1.0e30;

    while (1) begin
      time_p      = clk_p ? cycle_start_p + duty_p * period_p : cycle_start_p + period_p;
      time_n      = reference_time + (target_n - reference_cycles) * period_n;
      time_sample = sample_due ? last_rise_p + SETTLE : 1.0e30;
      pick = 0;
      time_next = time_p;
      if (time_n < time_next)      begin pick = 1; time_next = time_n;      end
      if (time_sample < time_next) begin pick = 2; time_next = time_sample; end
      if (stop_time < time_next)   begin pick = 3; time_next = stop_time;   end
      if (time_next > $realtime) #(time_next - $realtime);

      if (pick == 3) break;

      case (pick)
        0: begin
          clk_p = !clk_p;
          if (clk_p) begin
            cycle_start_p = time_next;
            last_rise_p   = $realtime;
            sample_due    = 1'b1;
            rises++;
            if (rises == stop_rises)
              stop_time = time_next + stop_fraction * period_p;
          end
        end
        1: begin
          clk_n = !clk_n;
          target_n = clk_n ? $floor(target_n) + duty_n : $floor(target_n) + 1.0;
        end
        2: begin
          sample_due = 1'b0;
          if (unknown_outputs()) unknowns++;

          // State change, applied from the rise
          state_bits = {trim, swap, chop};
          if ((^state_bits) !== 1'bx &&
              (table_p[state_bits] != period_p || table_n[state_bits] != period_n)) begin
            reference_cycles = reference_cycles + (last_rise_p - reference_time) / period_n;
            reference_time   = last_rise_p;
            period_p         = table_p[state_bits];
            period_n         = table_n[state_bits];
          end

          expected_state(rises, exp_swap, exp_chop, exp_trim, exp_cal_done, exp_done);
          if (swap !== exp_swap || chop !== exp_chop || done !== exp_done)
            sequence_bad = 1'b1;
          if (cal_done !== exp_cal_done) cal_done_good = 1'b0;
          if (rises >= warmup) cal_done_seen = 1'b1;
          if (rises >= settle_length && rises < warmup) begin
            trial_seen = (rises - settle_length) / pair_length + 1;
            if (trim !== exp_trim[4:0]) trials_good[trial_seen - 1] = 1'b0;
          end
          if (rises < warmup && trim_code !== 5'd16) sequence_bad = 1'b1;
          if (rises >= warmup && trim !== exp_trim[4:0]) sequence_bad = 1'b1;
          if (rises == warmup)
            check(trim_code === expected_trim_code[4:0],
                  $sformatf("trim_code %0d, expected %0d", trim_code, expected_trim_code));
          else if (rises > warmup && trim_code !== expected_trim_code[4:0])
            sequence_bad = 1'b1;
          if (rises - warmup < conversion + 1 && code !== 16'd0) sequence_bad = 1'b1;
          if (exp_done && !code_seen) begin
            code_seen = 1'b1;
            check(code === expected_code[15:0],
                  $sformatf("code %0d, expected %0d", code, expected_code));
          end
        end
      endcase
    end

    // Case checks
    for (int i = 0; i < trial_seen; i++)
      check(trials_good[i], $sformatf("trim during trial %0d, expected %0d", i, trials[i]));
    if (cal_done_seen)
      check(cal_done_good, "cal_done out of step");
    check(!sequence_bad, "swap, chop, done, trim, trim_code or code out of sequence");

    // Reset and its check
    rst_n    = 1'b0;
    checking = 1'b0;
    #(SETTLE);
    if (unknown_outputs()) unknowns++;
    check(code === 16'd0 && done === 1'b0 && cal_done === 1'b0 && trim_code === 5'd16 &&
          trim === 5'd16 && swap === 1'b0 && chop === 1'b0,
          $sformatf("after reset: code %0d done %b cal_done %b trim_code %0d trim %0d swap %b chop %b",
                    code, done, cal_done, trim_code, trim, swap, chop));
    if (case_errors == 0) $display("  case %0d LENGTH %0d: ok", case_index, length_in);
    else                  $display("  case %0d LENGTH %0d: FAILED", case_index, length_in);
  endtask

  // --------------------------------------------------------------------------
  // Cases from the vector file
  // --------------------------------------------------------------------------

  initial begin
    string path;
    int    file;
    int    cases;
    int    fields;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("no vector file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      $finish;
    end

    // Reset from time 0
    #0 rst_n = 1'b0;
    #(SETTLE);
    if (unknown_outputs()) unknowns++;
    check(code === 16'd0 && done === 1'b0 && cal_done === 1'b0 && trim_code === 5'd16 &&
          trim === 5'd16 && swap === 1'b0 && chop === 1'b0, "outputs after reset at time 0");

    fields = $fscanf(file, "%d", cases);
    if (fields != 1) begin
      $display("vector file has no case count");
      $finish;
    end
    for (int c = 0; c < cases; c++) begin
      fields = $fscanf(file, "%d %d %f %f %f %f %d %f %d %d", case_index, length_in, phase_p, phase_n,
                       duty_p, duty_n, stop_rises, stop_fraction, expected_trim_code, expected_code);
      for (int i = 0; i < TRIALS; i++) fields += $fscanf(file, "%d", trials[i]);
      for (int i = 0; i < STATES; i++) fields += $fscanf(file, "%f %f", table_p[i], table_n[i]);
      if (fields != 10 + TRIALS + 2 * STATES) begin
        $display("vector file ends inside case %0d", c);
        $finish;
      end

      clamped       = (length_in < 4) ? 4 : (length_in > 14) ? 14 : length_in;
      settle_length = (clamped < 8) ? 4 : 32;
      window        = (clamped < 8) ? 1 << (clamped - 3) : 2048;
      pair_length   = 2 * window + 2;
      warmup        = settle_length + TRIALS * pair_length;
      conversion    = 1 << clamped;
      run_case();
    end

    $display("summary %0d checks %0d failures %0d unknowns", checks, failures, unknowns);
    $finish;
  end

endmodule
