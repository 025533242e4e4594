`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// power_good_tb.sv    the logic powered up at the release, with and without
//                     the power-good reset
// ----------------------------------------------------------------------------

// The logic's rail is off until the release, so when it comes up every
// register holds any state: here every register starts unknown. The clock
// gate is the pin-level NAND3 of clk, run and uvlo_ok, with run through the
// supply switch's hold, which gives 1 while rst_n is low and the logic's run
// after. uvlo_ok is high throughout, because the rail comes up after the
// release.
//
// Two copies of the logic run side by side:
// - held: rst_n is the switch's uvlo_ok AND the rail's power-good, so it is
//   low from the moment the rail comes up until the rail is good. Icarus
//   acts on an asynchronous reset only through an edge, so rst_n starts
//   high and falls 20 ns in, which stands for that low level; it rises
//   again four clocks later. From 1 ns after the fall every output must be
//   known, and the climb must run to a freeze and stay frozen.
// - free: rst_n stays high, as it would with the reset on uvlo_ok alone,
//   which rose before the rail. The check states that the outputs then stay
//   unknown and the search never starts, so the power-good reset is needed.
//
// The d_cosim wrapper is not used: it pulses its own reset just after time
// zero, which would hide the state that the rail powers up in.
module power_good_tb;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0;
  logic uvlo_ok = 1'b1;

  // --------------------------------------------------------------- held copy
  logic        rst_n_held = 1'b1;
  logic        better_held = 1'b0;
  logic [4:0]  code_held, trim_held, trim_n_held;
  logic        sense_en_held, track_held, strobe_held, run_held;
  logic        run_gate_held;
  logic        clk_g_held;

  assign run_gate_held = rst_n_held ? run_held : 1'b1;
  assign #1 clk_g_held = ~(clk & run_gate_held & uvlo_ok);

  zarect_search held (
    .clk_g    (clk_g_held),
    .rst_n    (rst_n_held),
    .better   (better_held),
    .code     (code_held),
    .trim     (trim_held),
    .trim_n   (trim_n_held),
    .sense_en (sense_en_held),
    .track    (track_held),
    .strobe   (strobe_held),
    .run      (run_held)
  );

  // --------------------------------------------------------------- free copy
  logic        rst_n_free = 1'b1;
  logic        better_free = 1'b0;
  logic [4:0]  code_free, trim_free, trim_n_free;
  logic        sense_en_free, track_free, strobe_free, run_free;
  logic        run_gate_free;
  logic        clk_g_free;

  assign run_gate_free = rst_n_free ? run_free : 1'b1;
  assign #1 clk_g_free = ~(clk & run_gate_free & uvlo_ok);

  zarect_search free (
    .clk_g    (clk_g_free),
    .rst_n    (rst_n_free),
    .better   (better_free),
    .code     (code_free),
    .trim     (trim_free),
    .trim_n   (trim_n_free),
    .sense_en (sense_en_free),
    .track    (track_free),
    .strobe   (strobe_free),
    .run      (run_free)
  );

  // --------------------------------------------------------------- helpers
  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
  // is known, so the reduction XOR is used, which is x exactly when a bit is.
  function automatic bit unknown(input logic [31:0] value);
    return (^value) === 1'bx || (^value) === 1'bz;
  endfunction

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  // --------------------------------------------------------------- power-up state
  // Every register of both copies is unknown as the rail comes up, so the
  // rest of the test starts from the state that the rail leaves.
  task automatic expect_power_up_state;
    check(unknown(held.release_sync) && unknown(held.phase) && unknown(held.step) &&
          unknown(held.best) && unknown(held.trials) && unknown(held.direction) &&
          unknown(held.climbing) && unknown(held.finish) && unknown(held.code) &&
          unknown(held.trim) && unknown(held.sense_en) && unknown(held.track) &&
          unknown(held.strobe) && unknown(held.run),
          "a register of the held copy is known at power-up");
    check(unknown(free.release_sync) && unknown(free.phase) && unknown(free.code) &&
          unknown(free.trim) && unknown(free.run),
          "a register of the free copy is known at power-up");
  endtask

  // --------------------------------------------------------------- held copy: unknown outputs
  bit reset_seen      = 1'b0;
  int samples         = 0;
  int unknown_outputs = 0;
  int strobes         = 0;
  int frozen_edges    = 0;
  bit frozen          = 1'b0;

  task automatic sample(input string where);
    if (reset_seen) begin
      samples++;
      // outputs as the logic drives them, and as the blocks see them
      // through the holds
      if (unknown({trim_held, trim_n_held, run_held, strobe_held, track_held, sense_en_held,
                   code_held}) ||
          unknown({run_gate_held, clk_g_held})) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("  %0.1f ns: held copy outputs trim %b trim_n %b run %b strobe %b track %b sense_en %b code %b clk_g %b at %s",
                   $realtime, trim_held, trim_n_held, run_held, strobe_held, track_held,
                   sense_en_held, code_held, clk_g_held, where);
      end
    end
  endtask

  always @(code_held or trim_held or trim_n_held or sense_en_held or track_held or
           strobe_held or run_held) #0 sample("a change");
  always @(clk_g_held) #0.2 sample("a clk_g edge");
  always @(clk) #0.4 sample("a bench clock edge");

  always @(negedge rst_n_held) begin
    reset_seen = 1'b0;
    #1 reset_seen = 1'b1;
    sample("the reset");
  end

  // The comparator's decision is set 20 ns after each strobe rises: every
  // fourth decision reads not better.
  always @(posedge strobe_held) begin
    strobes++;
    #20 better_held = (strobes % 4) != 0;
  end

  always @(posedge clk_g_held) if (frozen) frozen_edges++;

  // --------------------------------------------------------------- free copy: what it shows
  int free_strobes = 0;
  int free_known   = 0;
  int free_samples = 0;

  always @(posedge strobe_free) free_strobes++;

  // sampled at every bench clock edge from the first clock on
  always @(clk) #0.3 begin
    if ($realtime > 50.0) begin
      free_samples++;
      if (!unknown({code_free, trim_free})) free_known++;
    end
  end

  // --------------------------------------------------------------- sequence
  task automatic clocks(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  endtask

  logic [4:0] frozen_code;
  logic [4:0] frozen_trim;
  real        release_time;
  real        freeze_time = -1.0;

  initial begin
    #0.1 expect_power_up_state();

    // the power-good holds rst_n low from the rail's rise, four clocks
    #19.9 rst_n_held = 1'b0;
    clocks(4);

    // the rail is good: release at a phase away from the clock edges
    #37 rst_n_held = 1'b1;
    release_time = $realtime;

    fork
      begin
        @(negedge run_held);
        freeze_time = $realtime;
      end
      begin
        clocks(150);
      end
    join_any
    disable fork;
    check(freeze_time > 0.0, "the held copy did not freeze within 150 clocks of the release");

    // frozen: no clock edge reaches the logic, and nothing moves
    frozen_code = code_held;
    frozen_trim = trim_held;
    #1 frozen = 1'b1;
    clocks(20);
    check(frozen_edges == 0, $sformatf("%0d clk_g rises after the freeze", frozen_edges));
    check(code_held === frozen_code && trim_held === frozen_trim && run_held === 1'b0 &&
          sense_en_held === 1'b0 && track_held === 1'b0 && strobe_held === 1'b0,
          "the held copy's outputs moved after the freeze");
    check(strobes > 5, $sformatf("the held copy strobed %0d times", strobes));

    // The free copy: without the power-good reset its registers never
    // leave the unknown power-up state, so its code and trim stay unknown
    // and it never strobes. If this ever reads known, the test no longer
    // shows why the power-good reset is there.
    check(free_samples > 0 && free_known == 0,
          $sformatf("without the power-good reset the code and trim were known at %0d of %0d samples",
                    free_known, free_samples));
    check(free_strobes == 0,
          $sformatf("without the power-good reset the logic strobed %0d times", free_strobes));
    check(unknown({code_free, trim_free}), "without the power-good reset the code and trim ended known");

    $display("held copy: release %0.1f ns, freeze %0.2f us after it at code %0d trim %0d, %0d strobes",
             release_time, (freeze_time - release_time) / 1000.0, frozen_code, frozen_trim, strobes);
    $display("free copy: code %b trim %b run %b after %0d samples, %0d strobes: without the power-good reset the outputs stay unknown",
             code_free, trim_free, run_free, free_samples, free_strobes);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    check(unknown_outputs == 0, $sformatf("%0d unknown outputs after the reset", unknown_outputs));
    check(samples > 200, $sformatf("only %0d samples after the reset", samples));

    if (failures == 0) begin
      $display("PASS: %0d samples, 0 unknown outputs after the power-good reset", samples);
      $finish(0);
    end else begin
      $fatal(0, "FAIL: %0d failures, %0d unknown outputs after the power-good reset", failures,
             unknown_outputs);
    end
  end

endmodule
