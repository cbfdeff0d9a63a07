`timescale 1ns / 1ps
// pdh_cal: calibration sequencer and READY latch of the peak detect and hold, on VDDD.
//
// CAL:   successive approximation of the op-amp's offset trim, 7 bits, MSB first, K clocks a bit.
//        At a bit's first clock the bit is set to 1 and `preset` is high for that clock only (the
//        op-amp ties its node X to the replica's trip level); at the end of the K-th clock cal_cmp
//        is sampled: 1 = the code is still too low, keep the bit; 0 = clear it.
// RESET: NRST clocks with the reset switch on (cal = 0, rst = 1) after the search, then TRACK and
//        cal_done = 1. If the search never saw both answers (code 0 or 127: every bit got the same
//        answer), cal_err = 1 instead and the block stays in RESET until rst_n.
// TRACK: after cal_done the clock may stop: rst follows hold_rst combinationally.
// READY: set by a rising ready_raw once cal_done = 1 and not in RESET; cleared by hold_rst (and
//        rst_n). frz = cal | rst | ready. cal is also high while READY is latched (HOLD): the
//        op-amp then clamps M5 off and opens Cc, and SWF takes VBL, so nothing moves H.
//
// Every register is cleared or set asynchronously by rst_n, so no output is X after reset.
// cal_cmp is asynchronous to clk: it is sampled by one flip-flop only (the trim bit under decision),
// so a late edge can make that bit either answer but never two registers disagree. "Both answers
// seen" is read from the code itself: bit i of the final code is the answer at bit i.

module pdh_cal #(
    parameter int K    = 4,  // clocks a bit (>= 1); the first one is the preset clock
    parameter int NRST = 4   // clocks of RESET after CAL (>= 1)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_cmp,
    input  logic       ready_raw,
    input  logic       hold_rst,
    output logic [6:0] trim,
    output logic       cal,
    output logic       preset,
    output logic       rst,
    output logic       frz,
    output logic       ready,
    output logic       cal_done,
    output logic       cal_err
);

  localparam int CW = (K > 1) ? $clog2(K) : 1;        // width of the clock-in-bit counter
  localparam int RW = (NRST > 1) ? $clog2(NRST) : 1;  // width of the RESET counter

  // Sequencer state, one flip-flop a mode so that the outputs come straight from registers.
  logic          wait_q;   // after rst_n, before the first clock edge (bit 6 not begun)
  logic          cal_q;    // CAL (includes the wait)
  logic          seq_rst_q;  // RESET requested by the sequencer: CAL, post-CAL RESET, error
  logic          done_q;   // CAL ended with a code: TRACK unless hold_rst
  logic          err_q;    // CAL ended without seeing both answers
  logic          preset_q;
  logic [2:0]    bit_q;    // bit under decision, 6 down to 0
  logic [CW-1:0] clk_q;    // clock within the bit, 0 .. K-1
  logic [RW-1:0] rcnt_q;   // clock within the post-CAL RESET, 0 .. NRST-1
  logic [6:0]    trim_q;

  wire both_seen = (trim_q != 7'd0) && (trim_q != 7'd127);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_q    <= 1'b1;
      cal_q     <= 1'b1;
      seq_rst_q <= 1'b1;
      done_q    <= 1'b0;
      err_q     <= 1'b0;
      preset_q  <= 1'b0;
      bit_q     <= 3'd6;
      clk_q     <= '0;
      rcnt_q    <= '0;
      trim_q    <= 7'b1000000;
    end else if (wait_q) begin
      // First edge: bit 6 begins (already 1 from code 64), preset for this clock.
      wait_q   <= 1'b0;
      preset_q <= 1'b1;
      clk_q    <= '0;
    end else if (cal_q) begin
      if (clk_q == CW'(K - 1)) begin
        // End of the bit's K-th clock: decide it, begin the next one.
        for (int i = 0; i < 7; i++) begin
          if (i == int'(bit_q)) trim_q[i] <= cal_cmp;
          else if (i + 1 == int'(bit_q)) trim_q[i] <= 1'b1;
        end
        clk_q <= '0;
        if (bit_q == 3'd0) begin
          cal_q    <= 1'b0;  // to RESET
          preset_q <= 1'b0;
          rcnt_q   <= '0;
        end else begin
          bit_q    <= bit_q - 3'd1;
          preset_q <= 1'b1;
        end
      end else begin
        clk_q    <= clk_q + CW'(1);
        preset_q <= 1'b0;
      end
    end else if (seq_rst_q && !err_q) begin
      // Post-CAL RESET: the code is final now; judge it, then count NRST clocks.
      if (!both_seen) begin
        err_q <= 1'b1;  // stays in RESET until rst_n
      end else if (rcnt_q == RW'(NRST - 1)) begin
        seq_rst_q <= 1'b0;
        done_q    <= 1'b1;
      end else begin
        rcnt_q <= rcnt_q + RW'(1);
      end
    end
  end

  // READY: a flip-flop clocked by ready_raw with D = 1, held clear while not in TRACK after CAL.
  // Its clear input changes only with done_q, seq_rst_q (both registers, steady once the clock
  // stops) and hold_rst, so it cannot glitch in TRACK.
  wire  ready_en = done_q & ~seq_rst_q & ~hold_rst;
  logic ready_q;

  always_ff @(posedge ready_raw or negedge ready_en) begin
    if (!ready_en) ready_q <= 1'b0;
    else ready_q <= 1'b1;
  end

  assign trim     = trim_q;
  assign cal      = cal_q | ready_q;  // CAL, and HOLD once READY is latched: M5 clamped, Cc open
  assign preset   = preset_q;
  assign rst      = seq_rst_q | hold_rst;
  assign ready    = ready_q;
  assign frz      = cal_q | rst | ready_q;
  assign cal_done = done_q;
  assign cal_err  = err_q;

endmodule
