`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// search_tb.sv    hill-climb testbench against a behavioural sense plant
// ----------------------------------------------------------------------------

module search_harness #(
  parameter logic [4:0] START_CODE      = 5'd16,
  parameter bit         THROUGH_WRAPPER = 1'b0,
  parameter int         CASE_SET        = 0,
  parameter             NAME            = "start 16"
) (
  output int failures,
  output int checks,
  output int misses,
  output int listed_misses,
  output bit done
);

  localparam real PERIOD       = 100.0;
  localparam real FREEZE_LIMIT = 12000.0;
  localparam int  TRIAL_LIMIT  = 24;
  localparam int  TRIM_BITS    = 5;
  localparam int  TRIM_SKEW    = 1;
  localparam int  TRIM_STEP_UV = 500;
  localparam bit  UP           = 1'b0;
  localparam bit  DOWN         = 1'b1;

  logic [4:0] code;
  logic [4:0] trim;
  logic [4:0] trim_n;
  logic       sense_en;
  logic       track;
  logic       strobe;
  logic       run;

  // --------------------------------------------------------------- bench clock
  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic clk_g_bench;

  always #(PERIOD / 2) clk = ~clk;

  // clock gate, NAND2 on vstore
  assign #1 clk_g_bench = ~(clk & run);

  // --------------------------------------------------------------- sense plant
  // Levels are in microvolts. The comparator noise is drawn once a strobe
  // from a fixed seed, so every run gives the same sequence. The offset is
  // referred to the live input. Trim code c puts c capacitor units on one
  // side of the comparator and 31 - c on the other, so it takes
  // (2c - 31) * TRIM_STEP_UV / 2 off the offset and the correction changes
  // sign between codes 15 and 16. The decision is made in doubled microvolts
  // to keep the half step exact.
  int   level [0:31];
  int   held;
  int   noise_uv;
  int   offset_uv;
  int   seed;
  logic better_plant = 1'b0;

  function automatic int noise_sample();
    if (noise_uv == 0) return 0;
    return $random(seed) % (noise_uv + 1);
  endfunction

  always @(posedge track) begin
    #30 held = level[code];
  end

  always @(posedge strobe) begin
    #20 better_plant = 2 * (level[code] + offset_uv + noise_sample())
                       - (2 * int'(trim) - 31) * TRIM_STEP_UV > 2 * held;
  end

  // --------------------------------------------------------------- logic under test
  logic clk_logic;
  logic clk_g_line;
  logic rst_n_line;
  logic better_line;

  if (THROUGH_WRAPPER) begin : bridged
    logic [18:0] o;

    // Each input passes through x for 0.5 ns on every edge, as an adc_bridge
    // with an unknown band would give it.
    always @(clk_g_bench) begin
      clk_g_line = 1'bx;
      #0.5 clk_g_line = clk_g_bench;
    end

    always @(rst_n) begin
      rst_n_line = 1'bx;
      #0.5 rst_n_line = rst_n;
    end

    always @(better_plant) begin
      better_line = 1'bx;
      #0.5 better_line = better_plant;
    end

    // The comparator output has a level from time zero. Without this a
    // first decision that reads low would find better still unknown.
    initial better_line = better_plant;

    zarect_search_cosim wrapper (
      .i ({better_line, rst_n_line, clk_g_line}),
      .o (o)
    );

    assign {trim, trim_n, run, strobe, track, sense_en, code} = o;
    assign clk_logic = wrapper.clk_g_known;
  end else begin : direct
    assign clk_g_line  = clk_g_bench;
    assign rst_n_line  = rst_n;
    assign better_line = better_plant;

    zarect_search #(.START_CODE(START_CODE), .TRIM_SKEW(TRIM_SKEW)) search (
      .clk_g    (clk_g_line),
      .rst_n    (rst_n_line),
      .better   (better_line),
      .code     (code),
      .trim     (trim),
      .trim_n   (trim_n),
      .sense_en (sense_en),
      .track    (track),
      .strobe   (strobe),
      .run      (run)
    );

    assign clk_logic = clk_g_line;
  end

  // --------------------------------------------------------------- checks
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("  [%s] %0.1f ns: %s", NAME, $realtime, what);
    end
  endtask

  task automatic expect_clock(input logic [4:0] want_code, input logic [4:0] want_trim,
                              input logic want_sense_en, input logic want_track,
                              input logic want_strobe, input logic want_run,
                              input string label);
    @(posedge clk);
    check(code === want_code && trim === want_trim && trim_n === ~want_trim &&
          sense_en === want_sense_en &&
          track === want_track && strobe === want_strobe && run === want_run,
          $sformatf("%s: code %0d trim %b trim_n %b sense_en %b track %b strobe %b run %b, expected %0d %b %b %b %b %b",
                    label, code, trim, trim_n, sense_en, track, strobe, run,
                    want_code, want_trim, want_sense_en, want_track, want_strobe, want_run));
  endtask

  task automatic expect_reset_state(input string label);
    check(code === START_CODE && trim === 5'b10000 && run === 1'b1 && sense_en === 1'b0 &&
          track === 1'b0 && strobe === 1'b0,
          $sformatf("%s: code %0d trim %b run %b sense_en %b track %b strobe %b while reset",
                    label, code, trim, run, sense_en, track, strobe));
  endtask

  // --------------------------------------------------------------- monitors
  int  bench_rises   = 0;
  int  logic_rises   = 0;
  int  line_rises    = 0;
  int  frozen_edges  = 0;
  bit  frozen        = 1'b0;
  real reset_time    = 0.0;
  real strobe_rise   = -1.0;
  real strobe_period = 0.0;
  int  strobe_count  = 0;
  real track_rise    = 0.0;

  always @(posedge clk_g_bench) if ($realtime > 2.0) bench_rises++;
  always @(posedge clk_logic)   if ($realtime > 2.0) logic_rises++;
  always @(posedge clk_g_line)  if ($realtime > 2.0) line_rises++;

  always @(negedge rst_n) begin
    reset_time   = $realtime;
    frozen       = 1'b0;
    strobe_rise  = -1.0;
    strobe_count = 0;
  end

  always @(negedge run) if (rst_n) frozen = 1'b1;

  always @(posedge clk_logic) if (frozen) frozen_edges++;

  always @(track or strobe)
    if (track === 1'b1 && strobe === 1'b1)
      check(1'b0, "track and strobe high together");

  // Outputs may move asynchronously only when rst_n falls.
  always @(code or trim or sense_en or track or strobe or run)
    if ($realtime > 2.0 && $realtime - reset_time > 1.0)
      check(clk === 1'b0, "output changed while the bench clock was high");

  // Trim strobes come every three clocks, trial strobes every four.
  always @(posedge strobe) begin
    strobe_count++;
    if (strobe_rise >= 0.0) begin
      strobe_period = $realtime - strobe_rise;
      check(strobe_period == (strobe_count <= TRIM_BITS ? 3 : 4) * PERIOD,
            $sformatf("strobe %0d period %0.1f ns", strobe_count, strobe_period));
    end
    strobe_rise = $realtime;
  end

  always @(negedge strobe)
    if (rst_n && $realtime - reset_time > 1.0)
      check($realtime - strobe_rise == PERIOD, "strobe not high for exactly one clock");

  // The start phase tracks for three clocks, every trim decision and every
  // accepted trial for one.
  int track_pulses = 0;

  always @(posedge track) track_rise = $realtime;

  always @(negedge rst_n) track_pulses = 0;

  always @(negedge track)
    if (rst_n && $realtime - reset_time > 1.0) begin
      check($realtime - track_rise == (track_pulses == 0 ? 3 : 1) * PERIOD,
            "track not high for three clocks at the start or one clock after a decision");
      track_pulses++;
    end

  // --------------------------------------------------------------- plants
  function automatic void make_peak(input real center, input real width);
    for (int k = 0; k < 32; k++)
      level[k] = 200000 + $rtoi(60000.0 / (1.0 + ((k - center) / width) ** 2));
  endfunction

  // Largest noise that still leaves every decision between the start code
  // and one past the peak correct, so the climb must still end on the peak.
  // The same noise moves the trim search. It leaves the trip point after the
  // search within (-TRIM_STEP_UV - noise, +noise] of a tie, so the skew puts
  // it within (-noise, TRIM_STEP_UV + noise], and within (-2 TRIM_STEP_UV -
  // noise, -TRIM_STEP_UV + noise] for the retry at the top of a climb
  // upwards. The smallest level step must therefore cover two trim steps and
  // twice the noise on a climb upwards, and one trim step and twice the noise
  // on a climb downwards.
  function automatic int safe_noise(input int peak);
    int low  = (peak < START_CODE) ? peak - 1 : START_CODE;
    int high = (peak < START_CODE) ? START_CODE : peak + 1;
    int step = 1 << 30;
    if (low < 0)   low  = 0;
    if (high > 31) high = 31;
    for (int k = low; k < high; k++) begin
      int difference = level[k + 1] - level[k];
      if (difference < 0) difference = -difference;
      if (difference != 0 && difference < step) step = difference;
    end
    return (step - ((peak > START_CODE) ? 2 : 1) * TRIM_STEP_UV) / 2;
  endfunction

  // the logic's trim with the skew, raised for every trial but the retry,
  // which lowers it by twice the skew; a raised trim under twice the skew
  // gets no retry
  function automatic logic [4:0] raised(input logic [4:0] base);
    return (int'(base) + TRIM_SKEW > 31) ? 5'd31 : base + TRIM_SKEW;
  endfunction

  function automatic bit retry_room(input logic [4:0] base);
    return int'(raised(base)) >= 2 * TRIM_SKEW;
  endfunction

  function automatic logic [4:0] lowered(input logic [4:0] base);
    return raised(base) - 2 * TRIM_SKEW;
  endfunction

  // --------------------------------------------------------------- one climb
  // A case with abort_trial above zero pulls rst_n low during that trial's
  // strobe and ends there, and one with abort_bit at 0 or above does the same
  // during that trim bit's strobe. A want_trim below zero leaves the trim to
  // the noise, and only its residual offset is checked. A case with a listed
  // reason may end short of the best code or trial count. That result is
  // counted as a listed miss, provided every other check of the case passed.
  // want_trim is the searched code with the skew raised, the trim of the
  // first trial.
  task automatic run_case(input string label, input int offset, input int want_trim,
                          input int want_code, input int want_trials,
                          input real phase_offset, input int abort_trial = 0,
                          input bit glitch = 1'b0, input int abort_bit = -1,
                          input string listed = "");
    int         failures_before = failures;
    int         failures_result;
    bit         listed_miss = 1'b0;
    string      verdict;
    int         best;
    int         candidate;
    int         trials = 0;
    int         residual;
    bit         direction;
    bit         climbing = 1'b0;
    bit         retried = 1'b0;
    bit         stop = 1'b0;
    bit         accepted;
    bit         aborted = 1'b0;
    logic [4:0] trimmed = 5'b10000;
    logic [4:0] base;
    real        release_time;
    real        first_edge;
    real        freeze_time = -1.0;

    // brown-out or power-up reset
    @(posedge clk);
    #5 rst_n = 1'b0;
    offset_uv = offset;
    #1 expect_reset_state({label, ", reset applied"});
    repeat (3) @(posedge clk);

    if (glitch) begin
      #(phase_offset) rst_n = 1'b1;
      @(posedge clk_g_bench);
      #30 rst_n = 1'b0;
      #1 expect_reset_state({label, ", reset during synchronisation"});
      repeat (3) @(posedge clk);
    end

    // release
    #(phase_offset) rst_n = 1'b1;
    release_time = $realtime;
    @(posedge clk_g_bench);
    first_edge = $realtime;

    expect_clock(START_CODE, trimmed, 0, 0, 0, 1, {label, ", synchroniser 1"});
    expect_clock(START_CODE, trimmed, 0, 0, 0, 1, {label, ", synchroniser 2"});
    for (int k = 1; k <= 3; k++)
      expect_clock(START_CODE, trimmed, 1, 1, 0, 1, $sformatf("%s, start track %0d", label, k));

    // trim search
    for (int bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
      expect_clock(START_CODE, trimmed, 1, 0, 0, 1,
                   $sformatf("%s, trim bit %0d held sample", label, bit_index));
      expect_clock(START_CODE, trimmed, 1, 0, 1, 1,
                   $sformatf("%s, trim bit %0d strobe", label, bit_index));
      accepted = better_plant;

      if (bit_index == abort_bit) begin
        #20 rst_n = 1'b0;
        #1 expect_reset_state({label, ", brown-out during the trim search"});
        aborted = 1'b1;
        break;
      end

      if (!accepted) trimmed[bit_index] = 1'b0;
      if (bit_index > 0) begin
        trimmed[bit_index - 1] = 1'b1;
      end else begin
        base    = trimmed;
        trimmed = raised(base);
      end
      expect_clock(START_CODE, trimmed, 1, 1, 0, 1,
                   $sformatf("%s, trim bit %0d decision", label, bit_index));
    end

    if (aborted) begin
      $display("  [%s] case %-28s brown-out at trim bit %0d, reset state %s",
               NAME, label, abort_bit, failures == failures_before ? "held" : "wrong");
      if (failures != failures_before) misses++;
      return;
    end

    // residual in doubled microvolts, before the skew
    residual = 2 * offset - (2 * int'(base) - 31) * TRIM_STEP_UV;
    if (want_trim >= 0)
      check(raised(base) == want_trim,
            $sformatf("%s, searched trim %0d, expected %0d with the skew", label, base, want_trim - TRIM_SKEW));
    else
      check(residual > -2 * noise_uv && residual <= 2 * (TRIM_STEP_UV + noise_uv),
            $sformatf("%s, trim %0d leaves %0.1f uV before the skew", label, base,
                      residual / 2.0));

    best      = START_CODE;
    direction = (START_CODE == 31) ? DOWN : UP;

    // trials
    while (!stop && trials < 40) begin
      candidate = (direction == UP) ? best + 1 : best - 1;
      expect_clock(candidate, trimmed, 1, 0, 0, 1, $sformatf("%s, trial %0d c0", label, trials + 1));
      expect_clock(candidate, trimmed, 1, 0, 0, 1, $sformatf("%s, trial %0d c1", label, trials + 1));
      expect_clock(candidate, trimmed, 1, 0, 1, 1, $sformatf("%s, trial %0d c2", label, trials + 1));
      accepted = better_plant;
      trials++;

      if (trials == abort_trial) begin
        #20 rst_n = 1'b0;
        #1 expect_reset_state({label, ", brown-out during a trial"});
        aborted = 1'b1;
        break;
      end

      // the retry lowers the trim on the decision's edge and tries the same
      // code once more
      if (accepted) begin
        best     = candidate;
        climbing = 1'b1;
        stop     = ((direction == UP) ? best == 31 : best == 0) || retried;
      end else if (!climbing && direction == UP && best != 0) begin
        direction = DOWN;
      end else if (climbing && direction == UP && !retried && retry_room(base)) begin
        retried = 1'b1;
        trimmed = lowered(base);
      end else begin
        stop = 1'b1;
      end

      expect_clock(candidate, trimmed, 1, accepted, 0, 1, $sformatf("%s, trial %0d c3", label, trials));
      if (trials == TRIAL_LIMIT) stop = 1'b1;
    end

    if (aborted) begin
      $display("  [%s] case %-28s brown-out at trial %0d, reset state %s",
               NAME, label, abort_trial, failures == failures_before ? "held" : "wrong");
      if (failures != failures_before) misses++;
      return;
    end

    // freeze
    fork
      begin
        @(negedge run);
        freeze_time = $realtime;
      end
      begin
        repeat (2) @(posedge clk);
      end
    join_any
    disable fork;

    check(freeze_time >= 0.0, {label, ", run did not fall"});
    check(freeze_time - first_edge >= (20 + 4 * trials) * PERIOD &&
          freeze_time - first_edge <= (20 + 4 * trials) * PERIOD + 1.0,
          $sformatf("%s, freeze %0.1f ns after the first edge", label, freeze_time - first_edge));
    check(freeze_time - release_time <= FREEZE_LIMIT,
          $sformatf("%s, freeze %0.1f ns after release", label, freeze_time - release_time));
    check(trials <= 1 + ((START_CODE > 31 - START_CODE) ? START_CODE : 31 - START_CODE) &&
          trials <= TRIAL_LIMIT,
          $sformatf("%s, %0d trials over the bound", label, trials));

    // frozen: outputs held low and no clock reaches the logic
    frozen_edges = 0;
    repeat (15) begin
      @(posedge clk);
      check(code === best[4:0] && trim === trimmed && run === 0 && sense_en === 0 &&
            track === 0 && strobe === 0,
            $sformatf("%s, frozen outputs code %0d trim %0d run %b sense_en %b track %b strobe %b",
                      label, code, trim, run, sense_en, track, strobe));
    end
    check(frozen_edges == 0, $sformatf("%s, %0d clock edges after the freeze", label, frozen_edges));

    // plant result
    failures_result = failures;
    check(best == want_code, $sformatf("%s, ended at %0d, best code %0d", label, best, want_code));
    if (want_trials > 0)
      check(trials == want_trials, $sformatf("%s, %0d trials, expected %0d", label, trials, want_trials));

    if (listed != "" && failures != failures_result && failures_result == failures_before) begin
      failures    = failures_result;
      listed_miss = 1'b1;
      listed_misses++;
    end
    if (failures != failures_before) misses++;

    if (failures != failures_before) verdict = "MISS";
    else if (listed_miss)            verdict = {"listed miss: ", listed};
    else                             verdict = "pass";
    $display("  [%s] case %-28s offset %6d uV trim %2d, code %2d (best %2d), %2d trials, freeze %5.2f us after release  %s",
             NAME, label, offset, trimmed, code, want_code, trials, (freeze_time - release_time) / 1000.0,
             verdict);
  endtask

  // --------------------------------------------------------------- cases
  // Columns: offset in uV, trim, code, trials, release phase in ns. With
  // TRIM_SKEW at 1 the expected trim is ceil((offset + 7750 uV) / 500 uV),
  // limited to 1 to 31. An offset at an odd multiple of 250 uV lies on a code
  // boundary, and the trim cancels it exactly.
  initial begin
    failures      = 0;
    checks        = 0;
    misses        = 0;
    listed_misses = 0;
    done          = 1'b0;
    seed          = 1234 + CASE_SET;
    noise_uv      = 0;
    offset_uv     = 0;

    case (CASE_SET)

      // start 16, direct
      0: begin
        make_peak(16.0, 5.0);  run_case("peak at start",               0, 16, 16,  2, 10.0);
        make_peak(21.3, 5.0);  run_case("peak above",               2000, 20, 21,  7, 50.5);
        make_peak(9.6, 5.0);   run_case("peak below",              -3000, 10, 10,  8, 51.5);
        make_peak(34.0, 5.0);  run_case("peak at 31",               4800, 26, 31, 15, 70.0);
        make_peak(-3.0, 5.0);  run_case("peak at 0",               -6000,  4,  0, 17, 90.0);
        // A climb upwards retries its first code that is not better with the
        // skew taken off twice, which resolves a tie at its top to the upper
        // code, and a fall of less than the lowered skew too. Every climb
        // upwards that stops short of 31 takes that one more trial.
        make_peak(23.5, 5.0);  run_case("tie at peak above",        1250, 18, 24,  9, 25.0);
        make_peak(12.5, 5.0);  run_case("tie at peak below",       -7250,  1, 13,  5, 45.0);
        make_peak(16.5, 5.0);  run_case("tie at start",             7250, 30, 16,  2, 65.0);
        make_peak(19.0, 5.0);
        level[18] = level[19];
        level[20] = level[19];
        run_case("flat top 18 to 20", 3500, 23, 19, 4, 85.0);

        make_peak(25.2, 5.0);
        noise_uv = safe_noise(25);
        $display("  [%s] noise %0d uV", NAME, noise_uv);
        run_case("noisy peak above", 3200, -1, 25, 11, 35.0);

        make_peak(4.7, 5.0);
        noise_uv = safe_noise(5);
        $display("  [%s] noise %0d uV", NAME, noise_uv);
        run_case("noisy peak below", -4100, -1, 5, 13, 15.0);
        noise_uv = 0;

        make_peak(28.0, 5.0);  run_case("brown-out mid climb",     -5600,  5, 28,  0, 55.0, 4);
        make_peak(28.0, 5.0);  run_case("restart after brown-out", -5600,  5, 28, 14, 75.0);
        make_peak(20.0, 5.0);  run_case("glitch in synchroniser",   1100, 18, 20,  6, 20.0, 0, 1'b1);

        make_peak(16.0, 5.0);  run_case("offset below trim range", -9000,  1, 16,  2, 40.0);

        // A trim of 1 has no room for the retry's two codes, so the climb
        // ends on its first failed trial.
        make_peak(21.3, 5.0);  run_case("no room for the retry",   -9000,  1, 21,  6, 55.0);

        // The rise of 469 uV from 19 to 20 lies under the trip point of 490 uV
        // that the skew leaves, so only the retry reaches the peak.
        make_peak(19.6, 5.0);  run_case("rise under the skew",       -240, 16, 20,  5, 35.0);
        make_peak(21.3, 5.0);  run_case("small negative offset",    -300, 15, 21,  7, 60.0, 0, 1'b0, -1,
                                        "the retry reads the 0.94 mV fall to 22 as better");
        make_peak(34.0, 5.0);  run_case("offset above trim range",  9000, 31, 31, 15, 30.0);
        // With the raised trim saturated at 31 the retry's is 29, two codes
        // under the search's own 31.
        make_peak(21.3, 5.0);  run_case("skew saturates at 31",     8000, 31, 21,  7, 80.0, 0, 1'b0, -1,
                                        "the retry reads the 0.94 mV fall to 22 as better");
        make_peak(9.6, 5.0);   run_case("top trim code",            7750, 31, 10,  8, 45.5);
        make_peak(28.0, 5.0);  run_case("brown-out mid trim",      -6789,  0, 28,  0, 65.0, 0, 1'b0, 2);
        make_peak(28.0, 5.0);  run_case("restart after trim brown-out", -6789, 2, 28, 14, 15.0);
      end

      // start 12, longest climb upwards
      1: begin
        make_peak(40.0, 5.0);  run_case("peak at 31",              -4750,  6, 31, 19, 30.0);
        make_peak(-5.0, 5.0);  run_case("peak at 0",                5555, 27,  0, 13, 60.0);
        make_peak(14.2, 5.0);  run_case("peak above",                 -1, 16, 14,  4, 80.0);
      end

      // start 19, longest climb of the allowed start codes
      2: begin
        make_peak(-5.0, 5.0);  run_case("peak at 0",                1138, 18,  0, 20, 30.0);
        make_peak(40.0, 5.0);  run_case("peak at 31",              -7249,  2, 31, 12, 60.0, 0, 1'b0, -1,
                                        "step 19 to 20 is 311 uV, trip point 499 uV");
        make_peak(17.4, 5.0);  run_case("peak below",               -250, 15, 17,  4, 80.0);
      end

      // start 0, trial counter stops a climb that would need 31 trials
      3: begin
        make_peak(40.0, 5.0);  run_case("counter stop",             6250, 28, 24, 24, 30.0);
        make_peak(-5.0, 5.0);  run_case("peak at 0",               -7000,  2,  0,  1, 60.0);
        make_peak(6.3, 5.0);   run_case("peak above",               4100, 24,  6,  8, 80.0);
      end

      // start 31, climb opens downwards
      4: begin
        make_peak(40.0, 5.0);  run_case("peak at 31",               4321, 25, 31,  1, 30.0);
        make_peak(26.2, 5.0);  run_case("peak below",              -3500,  9, 26,  6, 60.0);
      end

      // the d_cosim wrapper at the search's own start code, 12, every edge
      // through x
      5: begin
        make_peak(21.3, 5.0);  run_case("peak above",               7300, 31, 21, 11, 10.0);
        make_peak(-3.0, 5.0);  run_case("peak at 0",               -2000, 12,  0, 13, 30.0);
        make_peak(9.6, 5.0);   run_case("peak below",              -6500,  3, 10,  4, 70.0);
        make_peak(28.0, 5.0);  run_case("brown-out mid climb",      6543, 29, 28,  0, 40.0, 3);
        make_peak(12.5, 5.0);  run_case("tie at start",            -5250,  5, 12,  2, 80.0);
        make_peak(12.0, 5.0);  run_case("brown-out mid trim",        250,  0, 12,  0, 50.0, 0, 1'b0, 0);
        make_peak(12.0, 5.0);  run_case("restart after trim brown-out", 250, 16, 12, 2, 20.0);
        $display("  [%s] strobe period %0.1f ns, clk_g rises %0d, logic clock rises %0d, bridge line rises %0d",
                 NAME, strobe_period, bench_rises, logic_rises, line_rises);
        check(logic_rises == bench_rises,
              $sformatf("logic saw %0d clock rises for %0d clk_g rises", logic_rises, bench_rises));
        check(line_rises == 2 * bench_rises,
              $sformatf("bridge line gave %0d posedges, expected two a rise", line_rises));
      end

      default: check(1'b0, "unknown case set");
    endcase

    done = 1'b1;
  end

endmodule

// ------------------------------------------------------------------ top

module search_tb;

  localparam int SETS = 6;

  int failures      [SETS];
  int checks        [SETS];
  int misses        [SETS];
  int listed_misses [SETS];
  bit done          [SETS];

  search_harness #(.START_CODE(5'd16), .CASE_SET(0), .NAME("start 16"))
    start16 (failures[0], checks[0], misses[0], listed_misses[0], done[0]);
  search_harness #(.START_CODE(5'd12), .CASE_SET(1), .NAME("start 12"))
    start12 (failures[1], checks[1], misses[1], listed_misses[1], done[1]);
  search_harness #(.START_CODE(5'd19), .CASE_SET(2), .NAME("start 19"))
    start19 (failures[2], checks[2], misses[2], listed_misses[2], done[2]);
  search_harness #(.START_CODE(5'd0),  .CASE_SET(3), .NAME("start 0"))
    start0  (failures[3], checks[3], misses[3], listed_misses[3], done[3]);
  search_harness #(.START_CODE(5'd31), .CASE_SET(4), .NAME("start 31"))
    start31 (failures[4], checks[4], misses[4], listed_misses[4], done[4]);
  search_harness #(.START_CODE(5'd12), .CASE_SET(5), .NAME("wrapper"), .THROUGH_WRAPPER(1'b1))
    wrapped (failures[5], checks[5], misses[5], listed_misses[5], done[5]);

  int total_failures = 0;
  int total_checks   = 0;
  int total_misses   = 0;
  int total_listed   = 0;
  bit all_done       = 1'b0;

  initial begin
    // Every set ends well inside 1 ms of simulated time.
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

    $display("failures = %0d", total_failures);
    $display("listed misses = %0d", total_listed);
    if (total_failures == 0) begin
      $display("PASS: %0d checks, 0 failures, %0d listed misses", total_checks, total_listed);
      $finish(0);
    end else begin
      $fatal(0, "FAIL: %0d checks, %0d failures, %0d missed cases, %0d listed misses",
             total_checks, total_failures, total_misses, total_listed);
    end
  end

endmodule
