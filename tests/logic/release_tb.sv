`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// release_tb.sv    release synchroniser through the d_cosim wrapper
// ----------------------------------------------------------------------------

// d_cosim hands the wrapper its first input levels without an event, and
// the first change can be the release itself. The inputs are therefore
// steady from time zero here, rst_n rises alone, and the logic must leave
// reset two clk_g rises later, with better high or low from the start.
module release_harness #(
  parameter bit BETTER = 1'b0
) (
  output int failures
);

  logic       better = BETTER;
  logic       rst_n  = 1'b0;
  logic       clk_g  = 1'b1;
  logic [18:0] o;
  logic       sense_en;

  zarect_search_cosim wrapper (
    .i ({better, rst_n, clk_g}),
    .o (o)
  );

  assign sense_en = o[5];

  task automatic expect_sense_en(input logic want, input string label);
    if (sense_en !== want) begin
      failures++;
      $display("  better %b from time zero: sense_en %b %s, expected %b",
               BETTER, sense_en, label, want);
    end
  endtask

  initial begin
    failures = 0;
    #300 rst_n = 1'b1;
    #50  clk_g = 1'b0;
    #50  clk_g = 1'b1;
    #5   expect_sense_en(1'b0, "after the first rise");
    #45  clk_g = 1'b0;
    #50  clk_g = 1'b1;
    #5   expect_sense_en(1'b0, "after the second rise");
    #45  clk_g = 1'b0;
    #50  clk_g = 1'b1;
    #5   expect_sense_en(1'b1, "after the third rise");
  end

endmodule

module release_tb;

  int failures_low;
  int failures_high;

  release_harness #(.BETTER(1'b0)) low  (.failures(failures_low));
  release_harness #(.BETTER(1'b1)) high (.failures(failures_high));

  initial begin
    #1000;
    if (failures_low + failures_high == 0) begin
      $display("PASS: release after two clk_g rises, better low and high from time zero");
      $finish(0);
    end else begin
      $fatal(0, "FAIL: %0d release failures", failures_low + failures_high);
    end
  end

endmodule
