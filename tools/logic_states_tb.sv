`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// logic_states_tb.sv    routed search logic held in reset, then frozen
// ----------------------------------------------------------------------------

// Runs the flattened routed netlist through reset and a climb with every
// decision "not better", so that it freezes at the start code, and marks the
// two instants whose net levels the leakage equivalent is summed from. Both
// are taken with clk_g held high, as the clock gate holds it.
module logic_states_tb;

  logic clk          = 1'b0;
  logic rst_n        = 1'b1;
  logic better       = 1'b0;
  logic reset_mark   = 1'b0;
  logic frozen_mark  = 1'b0;

  wire       clk_g;
  wire       run;
  wire       sense_en;
  wire       strobe;
  wire       track;
  wire [4:0] code;
  wire [4:0] trim;
  wire [4:0] trim_n;

  // --------------------------------------------------------------- clock gate
  assign #1 clk_g = ~(clk & run & rst_n);

  zarect_search dut (
    .better   (better),
    .clk_g    (clk_g),
    .rst_n    (rst_n),
    .run      (run),
    .sense_en (sense_en),
    .strobe   (strobe),
    .track    (track),
    .code     (code),
    .trim     (trim),
    .trim_n   (trim_n)
  );

  initial forever #50 clk = ~clk;

  // --------------------------------------------------------------- sequence
  // The reset edge comes after time zero, because Icarus may miss an edge
  // that is present from the start.
  string dump;

  initial begin
    if (!$value$plusargs("vcd=%s", dump)) begin
      $display("logic_states_tb: no +vcd=FILE");
      $finish;
    end
    $dumpfile(dump);
    $dumpvars(1, logic_states_tb);
    $dumpvars(1, dut);

    #10  rst_n = 1'b0;
    #990 reset_mark = 1'b1;
    #10  reset_mark = 1'b0;

    @(negedge clk) #25 rst_n = 1'b1;

    fork
      begin
        wait (run === 1'b0);
        #500 frozen_mark = 1'b1;
        #10  frozen_mark = 1'b0;
        $display("logic_states_tb: frozen at code %0d, trim %0d", code, trim);
      end
      begin
        #20000 $display("logic_states_tb: no freeze within 20 us");
      end
    join_any
    $finish;
  end

endmodule
