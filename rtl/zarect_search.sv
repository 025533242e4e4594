`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// zarect_search.sv    start-up hill-climb over the bank code
// ----------------------------------------------------------------------------

// Code 12 is the one start code that keeps every coil charging near the
// release at every corner. The supply switch's holds keep it on the bank
// while the logic is unpowered, so the two must agree.
module zarect_search #(
  parameter logic [4:0] START_CODE = 5'd12,
  parameter logic [4:0] TRIM_SKEW  = 5'd1
) (
  input  logic       clk_g,
  input  logic       rst_n,
  input  logic       better,
  output logic [4:0] code,
  output logic [4:0] trim,
  output logic [4:0] trim_n,
  output logic       sense_en,
  output logic       track,
  output logic       strobe,
  output logic       run
);

  localparam logic [4:0] TRIAL_LIMIT = 5'd24;
  localparam logic [4:0] TRIM_FIRST  = 5'b10000;
  localparam logic       UP          = 1'b0;
  localparam logic       DOWN        = 1'b1;

  // A start code at the top of the range has no upper neighbour, so the
  // climb opens downwards there.
  localparam logic       FIRST_DIRECTION = (START_CODE == 5'd31) ? DOWN : UP;

  typedef enum logic [1:0] {
    PRIME  = 2'd0,
    TRIM   = 2'd1,
    TRIAL  = 2'd2,
    FROZEN = 2'd3
  } phase_t;

  // --------------------------------------------------------------- release
  logic [1:0] release_sync;
  logic       released;

  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign released = release_sync[1];

  // --------------------------------------------------------------- climb state
  phase_t     phase;
  logic [2:0] step;
  logic [4:0] best;
  logic [4:0] trials;
  logic       direction;
  logic       climbing;
  logic       retried;
  logic       finish;

  // A trial counts its four clocks in the two low bits of step, so the top
  // bit, clear when the trim search hands over, marks the retry.
  assign retried = step[2];

  logic [4:0] trials_next;
  logic [4:0] candidate;

  assign trials_next = trials + 5'd1;
  assign candidate   = (direction == UP) ? best + 5'd1 : best - 5'd1;

  // --------------------------------------------------------------- trim search
  logic [4:0] trim_bit;
  logic [4:0] trim_searched;

  // The q-side trim capacitors take trim and the p-side ones its
  // complement, so the comparator needs no buffers of its own on the lines.
  assign trim_n        = ~trim;
  assign trim_bit      = 5'b00001 << (step - 3'd1);
  assign trim_searched = better ? trim : trim & ~trim_bit;

  // The skew resolves a tie away from metastability. The replica's own load
  // on rf while it is enabled puts its optimum below the load's, so a climb
  // upwards that has accepted a step and then finds the next code not better
  // tries that code once more with the skew taken off twice, where a
  // near-tie reads better. It then freezes at whichever code that trial
  // leaves. A single retry cannot draw the climb along a flat top. A trim
  // under twice the skew has no room to be lowered by it, which would leave
  // a tie near the trip point, so there the climb ends without a retry.
  function automatic logic [4:0] raised(input logic [4:0] base);
    logic [5:0] sum;
    sum = {1'b0, base} + {1'b0, TRIM_SKEW};
    return sum[5] ? 5'd31 : sum[4:0];
  endfunction

  // The skew is taken off twice from the raised trim, so that no copy of
  // the searched code is kept. Where the raised trim saturated at 31 it
  // then ends two codes below 31.
  logic [5:0] retry_skew;
  logic       retry_room;

  assign retry_skew = {TRIM_SKEW, 1'b0};
  assign retry_room = {1'b0, trim} >= retry_skew;

  always_ff @(posedge clk_g or negedge released) begin
    if (!released) begin
      phase     <= PRIME;
      step      <= 3'd0;
      best      <= START_CODE;
      trials    <= 5'd0;
      direction <= FIRST_DIRECTION;
      climbing  <= 1'b0;
      finish    <= 1'b0;
      code      <= START_CODE;
      trim      <= TRIM_FIRST;
      sense_en  <= 1'b0;
      track     <= 1'b0;
      strobe    <= 1'b0;
      run       <= 1'b1;
    end else begin
      case (phase)

        // Track the start level for three clocks. The hold shares its
        // power-up charge with vsense while the bleed settles the replica, so
        // the trim search starts only then, and the start level is held at
        // its hand-off to the climb.
        PRIME: begin
          step     <= step + 3'd1;
          sense_en <= 1'b1;
          track    <= 1'b1;
          if (step == 3'd3) begin
            step  <= 3'd5;
            track <= 1'b0;
            phase <= TRIM;
          end
        end

        // Binary search of the offset trim, bit 4 first, three clocks a bit:
        // the held side is sampled, the live side one clock later at the
        // strobe, and the bit is decided as the strobe falls. Both sample the
        // same vsense, so every strobe judges a tie with the trials' timing.
        // Sampling both sides at one edge instead ended about two codes off at
        // fast_hot, where the switches' charge is largest. The skew is added
        // after the search so that the search cannot cancel it. Here step is
        // one above the bit under test, and 0 once bit 0 is set.
        TRIM: begin
          if (strobe) begin
            strobe <= 1'b0;
            track  <= 1'b1;
            step   <= step - 3'd1;
            if (step == 3'd1)
              trim <= raised(trim_searched);
            else
              trim <= trim_searched | (trim_bit >> 1);
          end else if (track) begin
            track <= 1'b0;
            if (step == 3'd0) begin
              code  <= candidate;
              phase <= TRIAL;
            end
          end else begin
            strobe <= 1'b1;
          end
        end

        TRIAL: begin
          step <= {retried, step[1:0] + 2'd1};
          case (step[1:0])
            2'd1: strobe <= 1'b1;

            // judge the candidate on the edge that ends strobe
            2'd2: begin
              strobe <= 1'b0;
              trials <= trials_next;
              if (better) begin
                track    <= 1'b1;
                best     <= code;
                climbing <= 1'b1;
                finish   <= (direction == UP ? code == 5'd31 : code == 5'd0)
                            || trials_next == TRIAL_LIMIT || retried;
              end else if (!climbing && direction == UP && best != 5'd0) begin
                direction <= DOWN;
                finish    <= (trials_next == TRIAL_LIMIT);
              end else if (climbing && direction == UP && !retried && retry_room) begin
                step    <= 3'b111;
                trim    <= trim - retry_skew[4:0];
                finish  <= (trials_next == TRIAL_LIMIT);
              end else begin
                finish <= 1'b1;
              end
            end

            // next candidate, the same one again for the retry, or freeze at
            // the last accepted code
            2'd3: begin
              track <= 1'b0;
              if (finish) begin
                code     <= best;
                sense_en <= 1'b0;
                run      <= 1'b0;
                phase    <= FROZEN;
              end else begin
                code <= candidate;
              end
            end

            default: ;
          endcase
        end

        FROZEN: ;

        // Every phase encoding is now in use. The branch still freezes at the
        // last accepted code, so a phase added later cannot leave the clock
        // running.
        default: begin
          code     <= best;
          sense_en <= 1'b0;
          track    <= 1'b0;
          strobe   <= 1'b0;
          run      <= 1'b0;
          phase    <= FROZEN;
        end
      endcase
    end
  end

endmodule
