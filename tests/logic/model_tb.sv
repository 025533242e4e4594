`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// model_tb.sv    hill-climb testbench against the real-number model
// ----------------------------------------------------------------------------

module model_harness #(
  parameter logic [4:0] START_CODE = 5'd15,
  parameter int         CASE_SET   = 0,
  parameter             NAME       = "start 15"
) (
  input  bit go,
  output int failures,
  output int checks,
  output int misses,
  output int listed_misses,
  output bit done
);
  import zarect_model_pkg::*;

  localparam real PERIOD       = 100.0;
  localparam real FREEZE_LIMIT = 12000.0;
  localparam int  TRIAL_LIMIT  = 24;

  logic [4:0] code;
  logic [4:0] trim;
  logic       sense_en;
  logic       track;
  logic       strobe;
  logic       run;
  logic       better;

  // --------------------------------------------------------------- bench clock
  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic clk_g;

  always #(PERIOD / 2) clk = ~clk;

  assign #1 clk_g = ~(clk & run);

  // --------------------------------------------------------------- logic and model
  zarect_search #(.START_CODE(START_CODE)) search (
    .clk_g    (clk_g),
    .rst_n    (rst_n),
    .better   (better),
    .code     (code),
    .trim     (trim),
    .trim_n   (),
    .sense_en (sense_en),
    .track    (track),
    .strobe   (strobe),
    .run      (run)
  );

  zarect_compare_model compare (
    .code   (code),
    .trim   (trim),
    .track  (track),
    .strobe (strobe),
    .better (better)
  );

  // --------------------------------------------------------------- monitors
  int strobes_seen = 0;
  int frozen_edges = 0;
  bit frozen       = 1'b0;
  int abort_at     = 0;

  always @(negedge rst_n) begin
    strobes_seen = 0;
    frozen       = 1'b0;
  end

  always @(posedge strobe) strobes_seen++;

  always @(posedge clk_g) if (frozen) frozen_edges++;

  // --------------------------------------------------------------- checks
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("  [%s] %0.1f ns: %s", NAME, $realtime, what);
    end
  endtask

  task automatic expect_reset_state(input string label);
    check(code === START_CODE && trim === 5'b10000 && run === 1'b1 && sense_en === 1'b0 &&
          track === 1'b0 && strobe === 1'b0,
          $sformatf("%s: code %0d trim %b run %b sense_en %b track %b strobe %b while reset",
                    label, code, trim, run, sense_en, track, strobe));
  endtask

  // --------------------------------------------------------------- model sweep
  string params;
  real   delivered [0:31];
  int    sense_peak;
  int    delivered_peak;

  task automatic restore_params();
    read_params(params);
  endtask

  task automatic load_sweep();
    sense_peak     = 0;
    delivered_peak = 0;
    for (int k = 0; k < 32; k++) begin
      compare.level_mv[k] = sense_mv(k);
      delivered[k]        = delivered_ua(k);
      if (compare.level_mv[k] > compare.level_mv[sense_peak]) sense_peak = k;
      if (delivered[k] > delivered[delivered_peak]) delivered_peak = k;
    end
    compare.trim_step_mv = trim_step_mv;
  endtask

  // every code at the start code's level
  task automatic make_flat();
    for (int k = 0; k < 32; k++) compare.level_mv[k] = compare.level_mv[START_CODE];
    sense_peak = START_CODE;
  endtask

  // --------------------------------------------------------------- expected values
  // Trim search to the last code whose tie still reads better, plus the skew
  function automatic int expected_trim(input real offset);
    int value = $rtoi($ceil(offset / trim_step_mv + 15.5));
    if (value < 1)  value = 1;
    if (value > 31) value = 31;
    return value;
  endfunction

  // A climb upwards that has accepted a step retries its first code that is
  // not better with the skew taken off twice from the trim, so a climb that
  // ends above the start code short of 31 ends with that trim.
  function automatic int lowered_trim(input real offset);
    return (expected_trim(offset) < 2) ? 0 : expected_trim(offset) - 2;
  endfunction

  // The retry read better where the code above the last accepted one read
  // not better at the trim and better at the lowered trim.
  function automatic bit retry_accepted(input int stop);
    real step_mv;
    if (stop <= START_CODE + 1 || stop > 31) return 1'b0;
    step_mv = compare.level_mv[stop] - compare.level_mv[stop - 1];
    return step_mv + compare.error_mv(expected_trim(compare.offset_mv)) <= 0.0 &&
           step_mv + compare.error_mv(lowered_trim(compare.offset_mv)) > 0.0;
  endfunction

  // Only a climb upwards with a trial that was not better has retried; one
  // that accepted every trial, up to 31 or the trial limit, has not.
  function automatic int expected_final_trim(input real offset, input int stop, input int trials);
    if (stop <= START_CODE || trials == stop - START_CODE) return expected_trim(offset);
    return lowered_trim(offset);
  endfunction

  // One failed trial ends an accepted run downwards, and a failed trial and
  // its retry one upwards, unless the retry reads better, which ends it one
  // code further. A first pair of failures ends the climb at the start code.
  // Code 0 and 31 stop without a failed trial.
  function automatic int expected_trials(input int start, input int stop);
    int trials;
    if (stop > start && retry_accepted(stop)) trials = stop - start + 1;
    else if (stop > start) trials = stop - start + ((stop == 31) ? 0 : 2);
    else if (stop < start) trials = ((start == 31) ? 0 : 1) + start - stop + ((stop == 0) ? 0 : 1);
    else                   trials = (start == 0 || start == 31) ? 1 : 2;
    return (trials > TRIAL_LIMIT) ? TRIAL_LIMIT : trials;
  endfunction

  // --------------------------------------------------------------- one climb
  // With abort_trial above zero rst_n falls 20 ns after that trial's strobe
  // and the task returns with the logic in reset.
  task automatic climb(input string label, input real offset, input int abort_trial,
                       output int trials, output real freeze_us);
    real        release_time;
    real        freeze_time = -1.0;
    bit         aborted     = 1'b0;
    logic [4:0] frozen_code;

    compare.offset_mv = offset;
    abort_at          = abort_trial;

    @(posedge clk);
    #5 rst_n = 1'b0;
    #1 expect_reset_state({label, ", reset applied"});
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 rst_n = 1'b1;
    release_time = $realtime;

    fork
      begin
        @(negedge run);
        freeze_time = $realtime;
      end
      begin
        wait (abort_at > 0 && strobes_seen == 5 + abort_at);
        #20 rst_n = 1'b0;
        aborted = 1'b1;
        #1 expect_reset_state({label, ", brown-out during a trial"});
      end
      #(FREEZE_LIMIT);
    join_any
    disable fork;

    trials    = strobes_seen - 5;
    freeze_us = (freeze_time - release_time) / 1000.0;
    if (aborted) return;

    check(freeze_time >= 0.0, {label, ", run did not fall"});

    // frozen: outputs held and no clock reaches the logic
    frozen_code  = code;
    frozen       = 1'b1;
    frozen_edges = 0;
    repeat (10) begin
      @(posedge clk);
      check(code === frozen_code && run === 1'b0 && sense_en === 1'b0 && track === 1'b0 &&
            strobe === 1'b0,
            $sformatf("%s, frozen outputs code %0d run %b sense_en %b track %b strobe %b",
                      label, code, run, sense_en, track, strobe));
    end
    check(frozen_edges == 0, $sformatf("%s, %0d clock edges after the freeze", label, frozen_edges));
  endtask

  // --------------------------------------------------------------- one case
  // want_code and want_trials below zero take the expected values from the
  // model's sweep. The climb may stop next to the sweep's peak only where the
  // step towards the peak does not beat the compare's residual error, at the
  // lowered trim where a climb upwards retried it. The model's replica has
  // no load of its own on rf, so its sweep peaks where the delivered current
  // does, and a retry that reads the fall past the peak as better ends one
  // code past the best; those cases are listed.
  task automatic run_case(input string label, input real offset, input int want_code = -1,
                          input int want_trials = -1, input int abort_trial = 0,
                          input string listed = "");
    int    failures_before = failures;
    int    failures_result;
    int    trials;
    int    stop;
    int    expected;
    real   freeze_us;
    real   raised_error;
    real   lowered_error;
    bit    listed_miss = 1'b0;
    string verdict;

    if (abort_trial > 0) begin
      climb(label, offset, abort_trial, trials, freeze_us);
      repeat (3) @(posedge clk);
    end
    climb(label, offset, 0, trials, freeze_us);
    stop          = code;
    raised_error  = compare.error_mv(expected_trim(offset));
    lowered_error = compare.error_mv(lowered_trim(offset));

    check(trim == expected_final_trim(offset, stop, trials),
          $sformatf("%s, trim %0d, expected %0d", label, trim, expected_final_trim(offset, stop, trials)));
    check(freeze_us <= FREEZE_LIMIT / 1000.0,
          $sformatf("%s, freeze %0.2f us after release", label, freeze_us));

    failures_result = failures;
    if (want_code >= 0)
      check(stop == want_code, $sformatf("%s, ended at %0d, expected %0d", label, stop, want_code));
    else
      check(stop == sense_peak ||
            (stop == sense_peak - 1 && stop > START_CODE &&
             compare.level_mv[sense_peak] - compare.level_mv[stop] + lowered_error <= 0.0) ||
            (stop == sense_peak - 1 && stop == START_CODE &&
             compare.level_mv[sense_peak] - compare.level_mv[stop] + raised_error <= 0.0) ||
            (stop == sense_peak + 1 && stop <= START_CODE &&
             compare.level_mv[sense_peak] - compare.level_mv[stop] + raised_error <= 0.0),
            $sformatf("%s, ended at %0d, sweep peak %0d", label, stop, sense_peak));
    if (want_code < 0)
      check(delivered[stop] >= 0.85 * delivered[delivered_peak],
            $sformatf("%s, code %0d delivers %0.1f%% of the sweep's best", label, stop,
                      100.0 * delivered[stop] / delivered[delivered_peak]));
    expected = (want_trials >= 0) ? want_trials : expected_trials(START_CODE, stop);
    check(trials == expected, $sformatf("%s, %0d trials, expected %0d", label, trials, expected));

    if (listed != "" && failures != failures_result && failures_result == failures_before) begin
      failures    = failures_result;
      listed_miss = 1'b1;
      listed_misses++;
    end
    if (failures != failures_before) misses++;

    if (failures != failures_before) verdict = "MISS";
    else if (listed_miss)            verdict = {"listed miss: ", listed};
    else                             verdict = "pass";
    $display("  [%s] case %-26s offset %5.2f mV trim %2d, code %2d (peak %2d), %2d trials, code_pct %5.1f, freeze %5.2f us  %s",
             NAME, label, offset, trim, stop, sense_peak, trials,
             100.0 * delivered[stop] / delivered[delivered_peak], freeze_us, verdict);
  endtask

  // The case's own premise, checked against the sweep before it runs
  task automatic expect_sweep(input bit condition, input string label, input string what);
    check(condition, $sformatf("%s, sweep peak %0d is not %s", label, sense_peak, what));
  endtask

  function automatic bit close_to(input real value, input real expected, input real tolerance);
    real difference = value - expected;
    real limit      = tolerance * expected;
    if (difference < 0.0) difference = -difference;
    if (limit < 0.0)      limit      = -limit;
    return difference <= limit;
  endfunction

  // --------------------------------------------------------------- stage equations
  // fit::stage at the point of the diode fit's tests (Is 1.922 nA, N 1.15,
  // Rsh 126.4 Mohm, 27 C, VA 100 mV), and the small-signal limit.
  task automatic stage_case();
    int  failures_before = failures;
    real vd;
    real rin;
    real vt;

    temp_c     = 27.0;
    saturation = 1.922e-9;
    ideality   = 1.15;
    vd  = stage_voltage(saturation, 126.4e6, 0.100, 0.0);
    rin = stage_resistance(saturation, 126.4e6, 0.100, vd);
    check(close_to(vd, 50.3996761e-3, 1.0e-6),
          $sformatf("stage at 100 mV rectifies %0.7f mV, fit::stage 50.3996761 mV", 1.0e3 * vd));
    check(close_to(rin, 21.458995e6, 1.0e-6),
          $sformatf("stage at 100 mV has %0.4f Mohm, fit::stage 21.458995 Mohm", 1.0e-6 * rin));

    vt = thermal_voltage();
    vd = stage_voltage(saturation, 1.0e30, 0.001, 0.0);
    check(close_to(vd, 1.0e-6 / (4.0 * 1.15 * vt), 1.0e-3),
          $sformatf("stage at 1 mV rectifies %0.4f uV, VA^2/(4NVT) %0.4f uV", 1.0e6 * vd,
                    1.0 / (4.0 * 1.15 * vt)));

    if (failures != failures_before) misses++;
    $display("  [%s] case %-26s vd %0.7f mV, rin %0.4f Mohm at 100 mV  %s", NAME,
             "stage against fit.tcl", 1.0e3 * stage_voltage(saturation, 126.4e6, 0.100, 0.0),
             1.0e-6 * rin, failures == failures_before ? "pass" : "MISS");
    restore_params();
  endtask

  // --------------------------------------------------------------- cases
  initial begin
    failures      = 0;
    checks        = 0;
    misses        = 0;
    listed_misses = 0;
    done          = 1'b0;

    if (!$value$plusargs("params=%s", params))
      $fatal(1, "model_tb: no parameter file, run with +params=FILE");
    wait (go);

    case (CASE_SET)

      // start 15, the product's
      0: begin
        stage_case();

        restore_params();
        load_sweep();
        run_case("coil 1.0", offset_mv);

        restore_params();
        coil_factor = 0.9;
        load_sweep();
        expect_sweep(sense_peak > START_CODE, "coil 0.9, peak above", "above the start code");
        run_case("coil 0.9, peak above", offset_mv, -1, -1, 0,
                 "the retry reads the 0.65 mV fall past the peak as better");

        restore_params();
        coil_factor = 1.1;
        load_sweep();
        expect_sweep(sense_peak < START_CODE, "coil 1.1, peak below", "below the start code");
        run_case("coil 1.1, peak below", offset_mv);
        run_case("coil 1.1, offset -4.6 mV", -4.6);

        restore_params();
        coil_factor = 0.8;
        load_sweep();
        expect_sweep(sense_peak == 31, "coil 0.8, peak at 31", "31");
        run_case("coil 0.8, peak at 31", offset_mv);

        restore_params();
        for (int k = 0; k < 32; k++) bank_c_ff[k] = bank_c_ff[k] + 60.0;
        load_sweep();
        expect_sweep(sense_peak == 0, "bank +60 fF, peak at 0", "0");
        run_case("bank +60 fF, peak at 0", offset_mv);

        restore_params();
        load_sweep();
        make_flat();
        run_case("flat response", offset_mv, START_CODE, 2);
        run_case("flat, offset -3.0 mV", -3.0, START_CODE, 2);
        run_case("flat, tie at trim 21", 2.75, START_CODE, 2);

        restore_params();
        coil_factor = 0.9;
        load_sweep();
        run_case("brown-out at 3, restart", offset_mv, -1, -1, 3,
                 "the retry reads the 0.65 mV fall past the peak as better");
      end

      // start 0, a response that keeps improving
      1: begin
        restore_params();
        coil_factor = 0.8;
        load_sweep();
        expect_sweep(sense_peak == 31, "coil 0.8, trial limit", "31");
        run_case("coil 0.8, trial limit", offset_mv, TRIAL_LIMIT, TRIAL_LIMIT);
      end

      default: check(1'b0, "unknown case set");
    endcase

    done = 1'b1;
  end

endmodule

// ------------------------------------------------------------------ top

module model_tb;

  localparam int SETS = 2;

  int failures      [SETS];
  int checks        [SETS];
  int misses        [SETS];
  int listed_misses [SETS];
  bit done          [SETS];

  model_harness #(.START_CODE(5'd15), .CASE_SET(0), .NAME("start 15"))
    start15 (1'b1, failures[0], checks[0], misses[0], listed_misses[0], done[0]);
  model_harness #(.START_CODE(5'd0), .CASE_SET(1), .NAME("start 0"))
    start0 (done[0], failures[1], checks[1], misses[1], listed_misses[1], done[1]);

  int total_failures = 0;
  int total_checks   = 0;
  int total_misses   = 0;
  int total_listed   = 0;
  bit all_done       = 1'b0;

  initial begin
    // Both sets end well inside 1 ms of simulated time.
    for (int tick = 0; tick < 1000 && !all_done; tick++) begin
      #1000;
      all_done = 1'b1;
      for (int set = 0; set < SETS; set++) all_done &= done[set];
    end

    for (int set = 0; set < SETS; set++) begin
      if (!done[set]) total_failures++;
      total_failures += failures[set];
      total_checks   += checks[set];
      total_misses   += misses[set];
      total_listed   += listed_misses[set];
    end

    $display("listed misses = %0d", total_listed);
    $display("missed cases = %0d", total_misses);
    $display("failures = %0d", total_failures);
    $display("checks = %0d", total_checks);
    if (total_failures != 0) $fatal(1, "model bench failed");
    $finish(0);
  end

endmodule
