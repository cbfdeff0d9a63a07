`timescale 1ns / 1ps
// Calibration search, reset sequence and READY latch of the peak detect and hold.

module pdh_cal #(
    parameter int K      = 4,  // clocks a decision (>= 2); the first one is the preset clock
    parameter int NRST   = 2,  // clocks of the strong reset (>= 2); the first one applies the rounding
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

  // The encoding is fixed here and kept through synthesis (fsm_encoding "none"). The four states of
  // the reset loop form a Gray cycle under state[2], so each step of the loop changes one bit, and
  // state[2] & state[1] marks WEAK and TRACK alike. The two unused codes end in CAL_ERR.
  typedef enum logic [2:0] {
    S_CAL   = 3'b000,
    S_WAIT  = 3'b001,
    S_CLEAR = 3'b100,
    S_TAPER = 3'b101,
    S_WEAK  = 3'b111,
    S_TRACK = 3'b110
  } state_t;

  localparam int CW = (K > 1) ? $clog2(K) : 1;
  localparam int NMAX = (NRST > NTAPER) ? NRST : NTAPER;
  localparam int RW = (NMAX > 1) ? $clog2(NMAX) : 1;

  if (K < 2 || NRST < 2 || NTAPER < 1) begin : bad_counts
    $error("pdh_cal: K >= 2, NRST >= 2 and NTAPER >= 1 are required");
  end

  (* fsm_encoding = "none" *) state_t state_q;
  logic          sync_n_q;  // RST_N released by the clock
  logic          hold_q;    // HOLD_RST sampled by the clock
  logic          round_q;   // cal_cmp at the rounding decision
  logic          opened_q;  // TRACK has seen HOLD_RST low
  logic          err_q;
  logic          preset_q;
  logic          done_q;
  logic [2:0]    bit_q;
  logic [CW-1:0] clk_q;
  logic [RW-1:0] cnt_q;
  logic [6:0]    trim_q;
  logic          half_q;   // rounding step
  logic          span_q;   // the search saw both answers
  logic          armed_q;  // READY may be set

  // INPUT REGISTERS
  // RST_N asserts at once and is released by one register; HOLD_RST reaches the sequencer through
  // one register alone, so an edge near CLK's rise can only move the sequence by a whole clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_n_q <= 1'b0;
    else sync_n_q <= 1'b1;
  end

  always_ff @(posedge clk or negedge sync_n_q) begin
    if (!sync_n_q) hold_q <= 1'b0;
    else hold_q <= hold_rst;
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge sync_n_q) begin
    if (!sync_n_q) begin
      state_q  <= S_WAIT;
      round_q  <= 1'b0;
      opened_q <= 1'b0;
      err_q    <= 1'b0;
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
      armed_q  <= 1'b0;
      opened_q <= 1'b0;
      case (state_q)
        // The clock in which the synchroniser releases the sequencer is the first decision's
        // preset clock, so that CAL keeps its length from the release of RST_N.
        S_WAIT: begin
          state_q <= S_CAL;
          clk_q   <= CW'(1);
        end

        // Seven sign decisions leave the code c just below the null. An eighth at c with the half
        // unit steered (c + 1/2) rounds it: c + 1 when the code is still too low there, saturated at
        // 127. The half unit is a ratio-matched DAC step, on for this decision only, and not an
        // offset current sized to cancel an error. The eighth answer is taken by round_q alone and
        // applied in the first clock of the strong reset.
        S_CAL: begin
          if (clk_q == CW'(K - 1)) begin
            clk_q <= '0;
            if (half_q) begin
              round_q  <= cal_cmp;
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

        // The strong leg holds H for NRST clocks and the weak leg alone for NTAPER more, after CAL
        // and after every HOLD_RST rise alike, so a HOLD_RST as long as both hides the taper. The
        // code is final after the first clock, and is judged once at the end.
        S_CLEAR: begin
          if (!done_q && cnt_q == '0) begin
            if (round_q && trim_q != 7'd127) trim_q <= trim_q + 7'd1;
            span_q <= (round_q || trim_q != 7'd0) && (!round_q || trim_q != 7'd127);
          end
          if (err_q) begin
            state_q <= S_CLEAR;
          end else if (cnt_q >= RW'(NRST - 1)) begin
            if (!done_q && !span_q) begin
              err_q <= 1'b1;
            end else begin
              state_q <= S_TAPER;
              cnt_q   <= '0;
            end
          end else begin
            cnt_q <= cnt_q + RW'(1);
          end
        end

        S_TAPER: begin
          if (cnt_q >= RW'(NTAPER - 1)) begin
            state_q <= S_WEAK;
            cnt_q   <= '0;
          end else begin
            cnt_q <= cnt_q + RW'(1);
          end
        end

        // One clock with the weak leg off, or following HOLD_RST, before SWI may take VIN, so the
        // leg is always off first. The TRACK after CAL is armed at once, so that CLK may stop as
        // CAL_DONE rises.
        S_WEAK: begin
          state_q <= S_TRACK;
          done_q  <= 1'b1;
          armed_q <= !done_q && !hold_q;
        end

        // TRACK opens in the clock in which hold_q falls, so it begins 0 to 1 us after HOLD_RST
        // falls, as with no synchroniser. READY is armed one clock later, because a TRACK that
        // begins in the middle of a rise catches up with an overshoot that trips the comparator
        // before the peak. A HOLD_RST seen after the opening starts the reset; its first clock
        // counts as the first of the strong reset, which has followed HOLD_RST from its rise.
        S_TRACK: begin
          if (hold_q && opened_q) begin
            state_q <= S_CLEAR;
            cnt_q   <= RW'(1);
          end else begin
            opened_q <= opened_q || !hold_q;
            armed_q  <= !hold_q;
          end
        end

        // The unused codes: CAL_ERR, with the strong leg on until RST_N
        default: begin
          state_q <= S_CLEAR;
          err_q   <= 1'b1;
        end
      endcase
    end
  end

  // READY
  // Set by ready_raw once armed in TRACK, also when ready_raw is already high as the arm comes, and
  // cleared by hold_rst and outside WEAK and TRACK. The clear is released in WEAK, a clock before
  // any arm, so the release and the set never come on one edge. ready_en depends on one state bit
  // pair that stays 1 from WEAK into TRACK, and on hold_rst, so it cannot glitch in TRACK.
  wire  ready_en = state_q[2] & state_q[1] & ~hold_rst;
  wire  ready_set = ready_raw & armed_q;
  logic ready_q;

  always_ff @(posedge ready_set or negedge ready_en) begin
    if (!ready_en) ready_q <= 1'b0;
    else ready_q <= 1'b1;
  end

  // OUTPUTS
  // The strong leg follows a rising hold_rst at once, and stays on through the clock that samples
  // it into CLEAR, so H is never left to M5 alone. While the weak leg keeps H (WEAK, and TRACK
  // until hold_q first falls) it follows hold_rst instead, and opens at once as it falls.
  wire in_cal    = (state_q == S_WAIT) || (state_q == S_CAL);
  wire in_track  = (state_q == S_TRACK);
  wire lingering = (state_q == S_WEAK) || (in_track && hold_q && !opened_q);

  assign trim      = trim_q;
  assign trim_half = half_q;
  assign cal       = in_cal | ready_q;
  assign preset    = preset_q | ((state_q == S_WAIT) & sync_n_q);
  assign rst       = in_cal | (state_q == S_CLEAR) | err_q | (in_track & opened_q & hold_q) |
                     (hold_rst & (state_q != S_TAPER) & !lingering);
  assign wk        = (state_q == S_TAPER) | (lingering & hold_rst);
  assign frz       = !in_track | hold_q | hold_rst | ready_q;
  assign ready     = ready_q;
  assign cal_done  = done_q;
  assign cal_err   = err_q;

endmodule
