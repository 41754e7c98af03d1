`timescale 1ns / 1ps

module norspin_seq #(
    parameter int INIT_CLOCKS   = 8,
    parameter int SETTLE_CLOCKS = 64,
    parameter int DWELL_CLOCKS  = 32
) (
    input  logic clk,
    input  logic en,
    input  logic ready,
    input  logic sela,
    input  logic test,
    input  logic cmp,
    output logic init,
    output logic hold,
    output logic stim,
    output logic pol,
    output logic strobe,
    output logic pass
);

  typedef enum logic [2:0] {
    INITIALISE,
    SETTLE,
    IDLE,
    FREEZE,
    MEASURE,
    RELEASE,
    DONE
  } state_t;

  state_t state;
  logic [6:0] count;
  logic [1:0] test_sync;
  logic sela_rise_q;
  logic sela_fall_q;
  logic first_result;
  logic stim_q;
  logic pol_q;

  wire reset_n = en & ready;
  wire test_q = test_sync[1];
  wire boundary = sela_rise_q != sela_fall_q;

  // select sampled mid-clock, because it switches on the falling edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sela_rise_q <= 1'b0;
    else sela_rise_q <= sela;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sela_fall_q <= 1'b0;
      test_sync <= 2'b00;
    end else begin
      sela_fall_q <= sela_rise_q;
      test_sync <= {test_sync[0], test};
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= INITIALISE;
      count <= '0;
      init <= 1'b1;
      hold <= 1'b0;
      stim_q <= 1'b0;
      pol_q <= 1'b0;
      strobe <= 1'b0;
      first_result <= 1'b0;
      pass <= 1'b0;
    end else begin
      strobe <= 1'b0;
      case (state)
        INITIALISE:
          if (count == INIT_CLOCKS - 1) begin
            init <= 1'b0;
            count <= '0;
            state <= SETTLE;
          end else count <= count + 1'b1;

        // an early request waits here until the corrections have converged
        SETTLE:
          if (count == SETTLE_CLOCKS - 1) begin
            count <= '0;
            state <= IDLE;
          end else count <= count + 1'b1;

        IDLE: begin
          pass <= 1'b0;
          if (test_q) begin
            hold <= 1'b1;
            state <= FREEZE;
          end
        end

        FREEZE:
          if (!test_q) state <= RELEASE;
          else begin
            stim_q <= 1'b1;
            pol_q <= 1'b0;
            count <= '0;
            state <= MEASURE;
          end

        // positive stimulus first, then the same dwell with the threshold swapped
        MEASURE:
          if (!test_q) begin
            stim_q <= 1'b0;
            pol_q <= 1'b0;
            state <= RELEASE;
          end else if (count == DWELL_CLOCKS) begin
            count <= '0;
            if (!pol_q) begin
              first_result <= cmp;
              pol_q <= 1'b1;
            end else begin
              pass <= first_result & ~cmp;
              stim_q <= 1'b0;
              pol_q <= 1'b0;
              state <= RELEASE;
            end
          end else begin
            strobe <= count == DWELL_CLOCKS - 1;
            count <= count + 1'b1;
          end

        RELEASE: begin
          if (!test_q) pass <= 1'b0;
          if (boundary) begin
            hold <= 1'b0;
            state <= DONE;
          end
        end

        DONE:
          if (!test_q) begin
            pass <= 1'b0;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

  // stimulus drops as soon as the request is withdrawn
  assign stim = stim_q & test_q;
  assign pol  = pol_q & test_q;

endmodule
