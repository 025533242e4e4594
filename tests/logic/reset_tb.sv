`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// reset_tb.sv    unknown-output count from reset through release
// ----------------------------------------------------------------------------

module reset_tb;

  localparam real PERIOD = 100.0;

  // --------------------------------------------------------------- stimulus
  // Every input starts unknown. The clock runs unknown for a while, rst_n is
  // asserted with the clock still unknown, and better stays unknown except
  // around the edges that sample it.
  logic clk    = 1'bx;
  logic rst_n  = 1'bx;
  logic better = 1'bx;
  logic clk_g_direct;
  logic clk_g_line;
  logic rst_n_line;
  logic better_line;

  logic [4:0]  code;
  logic [4:0]  trim;
  logic [4:0]  trim_n;
  logic        sense_en;
  logic        track;
  logic        strobe;
  logic        run;
  logic [18:0] o;

  assign #1 clk_g_direct = ~(clk & run);

  // --------------------------------------------------------------- bridges
  // The wrapper's inputs pass through x for 0.5 ns on every edge.
  always @(clk_g_direct) begin
    clk_g_line = 1'bx;
    #0.5 clk_g_line = clk_g_direct;
  end

  always @(rst_n) begin
    rst_n_line = 1'bx;
    #0.5 rst_n_line = rst_n;
  end

  always @(better) begin
    better_line = 1'bx;
    #0.5 better_line = better;
  end

  // --------------------------------------------------------------- logic under test
  zarect_search search (
    .clk_g    (clk_g_direct),
    .rst_n    (rst_n),
    .better   (better),
    .code     (code),
    .trim     (trim),
    .trim_n   (trim_n),
    .sense_en (sense_en),
    .track    (track),
    .strobe   (strobe),
    .run      (run)
  );

  zarect_search_cosim wrapper (
    .i ({better_line, rst_n_line, clk_g_line}),
    .o (o)
  );

  // --------------------------------------------------------------- unknown count
  bit reset_seen       = 1'b0;
  int unknown_outputs  = 0;
  int samples          = 0;
  int strobes          = 0;
  int order_failures   = 0;

  // Icarus 13 gives $isunknown of a concatenation of variables as 1 even when
  // every bit is known, so the test uses the reduction XOR, which is x or z
  // exactly when a bit is.
  function automatic bit unknown(input logic [18:0] value);
    return (^value) === 1'bx || (^value) === 1'bz;
  endfunction

  task automatic sample(input string where);
    if (reset_seen) begin
      samples++;
      if (unknown({trim, trim_n, run, strobe, track, sense_en, code})) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("  %0.1f ns: module outputs %b %b %b %b %b %b %b at %s",
                   $realtime, trim, trim_n, run, strobe, track, sense_en, code, where);
      end
      if (unknown(o)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("  %0.1f ns: wrapper outputs %b at %s", $realtime, o, where);
      end
    end
  endtask

  always @(code or trim or trim_n or sense_en or track or strobe or run or o) #0 sample("a change");
  always @(clk_g_direct) #0.2 sample("a clk_g edge");
  always @(clk_g_line)   #0.7 sample("a bridged clk_g edge");

  // The reset check starts 1 ns after rst_n falls, the longest path from rst_n
  // through the bridge and the synchroniser's reset to the outputs.
  always @(negedge rst_n) begin
    reset_seen = 1'b0;
    #1 reset_seen = 1'b1;
    sample("reset");
  end

  always @(posedge strobe) strobes++;

  // --------------------------------------------------------------- comparator
  // better is driven only from strobe until the edge that ends it, and is
  // unknown the rest of the time.
  always @(posedge strobe) begin
    #20 better = (strobes % 5) != 0;
  end

  always @(negedge strobe) begin
    #20 better = 1'bx;
  end

  // --------------------------------------------------------------- sequence
  task automatic clocks(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  endtask

  // The sequence is meaningful only if each climb has the expected state.
  task automatic expect_run(input logic want, input string where);
    if (run !== want || o[8] !== want) begin
      order_failures++;
      $display("  %0.1f ns: run %b, wrapper run %b, expected %b after %s",
               $realtime, run, o[8], want, where);
    end
  endtask

  initial begin
    #20  clk = 1'b0;
    #30  clk = 1'bx;
    #40  rst_n = 1'b0;
    #10  clk = 1'b0;
    clocks(4);

    // release, climb and freeze
    #13 rst_n = 1'b1;
    clocks(120);
    expect_run(1'b0, "the first climb");

    // brown-out after the freeze, then release again
    #7  rst_n = 1'b0;
    clocks(3);
    #41 rst_n = 1'b1;
    clocks(20);
    expect_run(1'b1, "the brown-out mid climb");

    // brown-out mid climb, then a full climb
    #3  rst_n = 1'b0;
    clocks(2);
    #61 rst_n = 1'b1;
    clocks(120);
    expect_run(1'b0, "the last climb");

    $display("samples = %0d, strobes = %0d", samples, strobes);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs == 0 && order_failures == 0 && samples > 200) begin
      $display("PASS: %0d samples, 0 unknown outputs", samples);
      $finish(0);
    end else begin
      $fatal(0, "FAIL: %0d samples, %0d unknown outputs, %0d sequence failures",
             samples, unknown_outputs, order_failures);
    end
  end

endmodule
