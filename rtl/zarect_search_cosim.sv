`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// zarect_search_cosim.sv    d_cosim wrapper of the search logic
// ----------------------------------------------------------------------------

// The search keeps its own START_CODE and TRIM_SKEW, so the program that
// ngspice loads starts where the chip does.
module zarect_search_cosim (
  input  logic [2:0]  i,
  output logic [18:0] o
);

  // --------------------------------------------------------------- power-on reset
  // Under d_cosim a rst_n that is low from time zero never reached the logic
  // as an edge, and every register stayed unknown until the first brown-out.
  // The reset is therefore pulsed for 1 ps just after time zero.
  logic powered = 1'b1;
  logic rst_n_logic;

  initial begin
    #0.001 powered = 1'b0;
    #0.001 powered = 1'b1;
  end

  // --------------------------------------------------------------- input hold
  // An adc_bridge with an unknown band passes 0, x, 1 on every edge, and
  // Icarus fires a posedge on each step. Every input therefore keeps its last
  // known level while it is x or z, so one bench edge is one logic edge.
  // d_cosim sets the first levels without an event, so the hold also takes
  // them with the power-on reset. Otherwise clk_g's first change after time
  // zero, from x, counts as a rising edge, and when that change comes with
  // the release the synchroniser loses a clock.
  logic better_known;
  logic rst_n_known;
  logic clk_g_known;

  always @(i or powered) begin
    if (i[2] === 1'b0 || i[2] === 1'b1) better_known = i[2];
    if (i[1] === 1'b0 || i[1] === 1'b1) rst_n_known  = i[1];
    if (i[0] === 1'b0 || i[0] === 1'b1) clk_g_known  = i[0];
  end

  assign rst_n_logic = rst_n_known & powered;

  // --------------------------------------------------------------- search
  logic [4:0] code;
  logic [4:0] trim;
  logic [4:0] trim_n;
  logic       sense_en;
  logic       track;
  logic       strobe;
  logic       run;

  zarect_search search (
    .clk_g    (clk_g_known),
    .rst_n    (rst_n_logic),
    .better   (better_known),
    .code     (code),
    .trim     (trim),
    .trim_n   (trim_n),
    .sense_en (sense_en),
    .track    (track),
    .strobe   (strobe),
    .run      (run)
  );

  assign o = {trim, trim_n, run, strobe, track, sense_en, code};

endmodule
