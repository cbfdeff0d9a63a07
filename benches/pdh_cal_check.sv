// Bench-only wrapper of pdh_cal that steps the trim code through a static check after CAL.
`timescale 1ns / 1ps

module pdh_cal_check #(
    parameter int SETTLE = 60,  // clocks of TRACK at the found code, and at code 64
    parameter int STEP   = 32,  // clocks at each neighbour code
    parameter int CLEAR  = 1    // clocks of HOLD_RST before code 64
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

  // Phases after CAL_DONE: the found code c for SETTLE clocks; c + 1, then c - 1, for STEP clocks
  // each, with no reset between (a static sweep); then code 64, entered through CLEAR clocks of
  // HOLD_RST, for SETTLE clocks. c + 1 comes first because H can only fall through the keep-alive
  // sink, which is slow: one step down, then two up. READY is masked at code 64: an untrimmed
  // pedestal above the comparator's threshold would latch it and freeze H before the read.
  localparam int LAST = 3;

  logic [6:0]  found;
  logic        clear_q;
  logic [2:0]  phase_q;
  logic [15:0] count_q;

  pdh_cal dut (
      .clk, .rst_n, .cal_cmp,
      .ready_raw(ready_raw & (phase_q != 3'd3)),
      .hold_rst(hold_rst | clear_q),
      .trim(found),
      .trim_half,
      .cal, .preset, .rst, .wk, .frz, .ready, .cal_done, .cal_err
  );

  function automatic int length(input logic [2:0] phase);
    case (phase)
      3'd0:    return SETTLE;
      3'd3:    return CLEAR + SETTLE;
      default: return STEP;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_q <= 1'b0;
      phase_q <= 3'd0;
      count_q <= '0;
    end else if (cal_done && phase_q <= 3'(LAST)) begin
      if (count_q == 16'(length(phase_q) - 1)) begin
        phase_q <= phase_q + 3'd1;
        count_q <= '0;
        clear_q <= (phase_q == 3'(LAST - 1)) && CLEAR > 0;
      end else begin
        count_q <= count_q + 16'd1;
        if (count_q == 16'(CLEAR - 1)) clear_q <= 1'b0;
      end
    end
  end

  always_comb begin
    case (phase_q)
      3'd1:    trim = (found == 7'd127) ? found : found + 7'd1;
      3'd2:    trim = (found == 7'd0) ? found : found - 7'd1;
      3'd3:    trim = 7'd64;
      default: trim = found;
    endcase
  end

endmodule
