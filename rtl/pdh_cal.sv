`timescale 1ns / 1ps
// Calibration search, reset sequence and READY latch of the peak detect and hold.

module pdh_cal #(
    parameter int K      = 4,  // clocks a decision (>= 2); the first one is the preset clock
    parameter int NRST   = 2,  // clocks of the strong reset (>= 1)
    parameter int NTAPER = 2   // clocks of the weak leg alone before it may open (>= 1)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_cmp,
    input  logic       ready_raw,
    input  logic       hold_rst,
    output logic [6:0] trim,
    output logic       trim_half,
    output logic       cal,
    output logic       preset,
    output logic       rst,
    output logic       wk,
    output logic       frz,
    output logic       ready,
    output logic       cal_done,
    output logic       cal_err
);

  typedef enum logic [2:0] {
    S_WAIT  = 3'd0,
    S_CAL   = 3'd1,
    S_CLEAR = 3'd2,
    S_TAPER = 3'd3,
    S_WEAK  = 3'd4,
    S_TRACK = 3'd5,
    S_ERR   = 3'd6
  } state_t;

  localparam int CW = (K > 1) ? $clog2(K) : 1;
  localparam int NMAX = (NRST > NTAPER) ? NRST : NTAPER;
  localparam int RW = (NMAX > 1) ? $clog2(NMAX) : 1;

  state_t        state_q;
  logic          preset_q;
  logic          done_q;
  logic [2:0]    bit_q;
  logic [CW-1:0] clk_q;
  logic [RW-1:0] cnt_q;
  logic [6:0]    trim_q;
  logic          half_q;   // rounding step
  logic          span_q;   // the search saw both answers
  logic          armed_q;  // READY may be set

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= S_WAIT;
      preset_q <= 1'b0;
      done_q   <= 1'b0;
      bit_q    <= 3'd6;
      clk_q    <= '0;
      cnt_q    <= '0;
      trim_q   <= 7'b1000000;
      half_q   <= 1'b0;
      span_q   <= 1'b0;
      armed_q  <= 1'b0;
    end else begin
      armed_q <= 1'b0;
      case (state_q)
        S_WAIT: begin
          state_q  <= S_CAL;
          preset_q <= 1'b1;
          clk_q    <= '0;
        end

        // Seven sign decisions leave the code c just below the null. An eighth at c with the half
        // unit steered (c + 1/2) rounds it: c + 1 when the code is still too low there, saturated at
        // 127. The half unit is a ratio-matched DAC step, on for this decision only, and not an
        // offset current sized to cancel an error.
        S_CAL: begin
          if (clk_q == CW'(K - 1)) begin
            clk_q <= '0;
            if (half_q) begin
              if (cal_cmp && trim_q != 7'd127) trim_q <= trim_q + 7'd1;
              span_q   <= (cal_cmp || trim_q != 7'd0) && (!cal_cmp || trim_q != 7'd127);
              half_q   <= 1'b0;
              state_q  <= S_CLEAR;
              preset_q <= 1'b0;
              cnt_q    <= '0;
            end else begin
              for (int i = 0; i < 7; i++) begin
                if (i == int'(bit_q)) trim_q[i] <= cal_cmp;
                else if (i + 1 == int'(bit_q)) trim_q[i] <= 1'b1;
              end
              preset_q <= 1'b1;
              if (bit_q == 3'd0) half_q <= 1'b1;
              else bit_q <= bit_q - 3'd1;
            end
          end else begin
            clk_q    <= clk_q + CW'(1);
            preset_q <= 1'b0;
          end
        end

        // The code is final here: it is judged once. Then the strong leg holds H for NRST clocks
        // and the weak leg alone for NTAPER more, after CAL and after every HOLD_RST rise alike, so
        // a HOLD_RST as long as both hides the taper.
        S_CLEAR: begin
          if (!done_q && !span_q) begin
            state_q <= S_ERR;
          end else if (cnt_q == RW'(NRST - 1)) begin
            state_q <= S_TAPER;
            cnt_q   <= '0;
          end else begin
            cnt_q <= cnt_q + RW'(1);
          end
        end

        S_TAPER: begin
          if (cnt_q == RW'(NTAPER - 1)) begin
            state_q <= S_WEAK;
            cnt_q   <= '0;
          end else begin
            cnt_q <= cnt_q + RW'(1);
          end
        end

        // The weak leg stays on while HOLD_RST does and opens as it falls; SWI takes VIN at the
        // next clock, so the leg is always off first. READY is armed one clock into TRACK, because
        // a TRACK that begins in the middle of a rise catches up with an overshoot that trips the
        // comparator before the peak. The TRACK after CAL is armed at once, so that CLK may stop
        // as CAL_DONE rises.
        S_WEAK: begin
          if (!hold_rst) begin
            state_q <= S_TRACK;
            done_q  <= 1'b1;
            armed_q <= !done_q;
          end
        end

        S_TRACK: begin
          if (hold_rst) begin
            state_q <= S_CLEAR;
            cnt_q   <= '0;
          end else begin
            armed_q <= 1'b1;
          end
        end

        default: state_q <= S_ERR;  // S_ERR holds the strong leg until rst_n
      endcase
    end
  end

  // READY: set by ready_raw once armed in TRACK, also when ready_raw is already high as the arm
  // comes, and cleared by hold_rst and outside TRACK. The clear changes only with a register and
  // hold_rst, so it cannot glitch in TRACK.
  wire  ready_en = (state_q == S_TRACK) & ~hold_rst;
  wire  ready_set = ready_raw & armed_q;
  logic ready_q;

  always_ff @(posedge ready_set or negedge ready_en) begin
    if (!ready_en) ready_q <= 1'b0;
    else ready_q <= 1'b1;
  end

  // OUTPUTS
  // The strong leg follows a rising hold_rst at once and stays on in S_CLEAR until the clock hands
  // H over to the weak leg, so H is never left to M5 alone between the two. hold_rst is sampled by
  // the sequencer alone, one decision a clock, so a late edge only shifts the sequence by a clock.
  wire in_cal = (state_q == S_WAIT) || (state_q == S_CAL);

  assign trim      = trim_q;
  assign trim_half = half_q;
  assign cal       = in_cal | ready_q;
  assign preset    = preset_q;
  assign rst       = in_cal | (state_q == S_CLEAR) | (state_q == S_ERR) |
                     (hold_rst & (state_q != S_TAPER) & (state_q != S_WEAK));
  assign wk        = (state_q == S_TAPER) | ((state_q == S_WEAK) & hold_rst);
  assign frz       = (state_q != S_TRACK) | hold_rst | ready_q;
  assign ready     = ready_q;
  assign cal_done  = done_q;
  assign cal_err   = (state_q == S_ERR);

endmodule
