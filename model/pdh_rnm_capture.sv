`timescale 1ns / 1ps
// Capture bench of the real-number model: CAL from RST_N, baseline, one CR-RC^4 pulse, read, HOLD_RST.

module pdh_rnm_capture #(
    parameter real OFFSET_64            = 9.6e-6,
    parameter real TRIM_STEP            = -0.2288e-3,
    parameter real HALF_UNIT            = -0.1183e-3,
    parameter real GAIN_ERROR           = 0.0,
    parameter real TAU                  = 39.9e-9,
    parameter real TAU_TURNOFF          = 29.4e-9,
    parameter real KEEPALIVE_SLOPE      = -40.9,
    parameter real DROOP                = -0.007,
    parameter real COMPARATOR_THRESHOLD = 6.79e-3,
    parameter real COMPARATOR_DELAY     = 270e-9,
    parameter real BUFFER_OFFSET        = 5.83e-3,
    parameter real VRST_DROP            = 20.0e-3,
    parameter real TIME_STEP            = 0.5e-9,
    // pulse and timing, in seconds
    parameter real BASELINE             = 0.3,
    parameter real AMPLITUDE            = 0.5,
    parameter real PEAKING_TIME         = 2e-6,
    parameter real CLOCK_PERIOD         = 1e-6,
    parameter real RST_N_RELEASE        = 20e-6,
    parameter real PULSE_START          = 71e-6,
    parameter real READ_DELAY           = 1.5e-6,
    parameter real HOLD_DELAY           = 7e-6,
    parameter real HOLD_LENGTH          = 5e-6
);

  real vin = BASELINE, vbl, vout;  // VIN stands at the baseline from power-up, as the shaper's output does
  logic clk = 1'b0, rst_n = 1'b0, hold_rst = 1'b0;
  logic ready, cal_done, cal_err;
  logic [6:0] trim;

  pdh_rnm #(
      .OFFSET_64(OFFSET_64),
      .TRIM_STEP(TRIM_STEP),
      .HALF_UNIT(HALF_UNIT),
      .GAIN_ERROR(GAIN_ERROR),
      .TAU(TAU),
      .TAU_TURNOFF(TAU_TURNOFF),
      .KEEPALIVE_SLOPE(KEEPALIVE_SLOPE),
      .DROOP(DROOP),
      .COMPARATOR_THRESHOLD(COMPARATOR_THRESHOLD),
      .COMPARATOR_DELAY(COMPARATOR_DELAY),
      .BUFFER_OFFSET(BUFFER_OFFSET),
      .VRST_DROP(VRST_DROP),
      .TIME_STEP(TIME_STEP)
  ) dut (
      .VIN(vin),
      .VBL(vbl),
      .VOUT(vout),
      .CLK(clk),
      .RST_N(rst_n),
      .HOLD_RST(hold_rst),
      .READY(ready),
      .CAL_DONE(cal_done),
      .CAL_ERR(cal_err),
      .TRIM(trim)
  );

  localparam real NS = 1.0e9;
  localparam real PEAK_TIME = PULSE_START + PEAKING_TIME;

  // STIMULUS
  initial vbl = BASELINE;

  always #(CLOCK_PERIOD * NS / 2.0) clk = ~clk;

  initial begin
    #(RST_N_RELEASE * NS) rst_n = 1'b1;
  end

  initial begin
    #((PEAK_TIME + HOLD_DELAY) * NS) hold_rst = 1'b1;
    #(HOLD_LENGTH * NS) hold_rst = 1'b0;
  end

  real x;
  always #(TIME_STEP * NS) begin
    x   = ($realtime / NS - PULSE_START) / PEAKING_TIME;
    vin = BASELINE + ((x > 0.0) ? AMPLITUDE * x ** 4 * $exp(4.0 * (1.0 - x)) : 0.0);
  end

  // MEASUREMENTS
  real vin_peak = 0.0, baseline_out, held, ready_time = -1.0;
  logic [6:0] code;
  logic done_at_pulse, err_at_pulse, ready_before_peak = 1'b0, ready_at_read;

  always @(vin) if (vin > vin_peak) vin_peak = vin;
  always @(posedge ready) if (ready_time < 0.0) ready_time = $realtime / NS;
  always @(posedge ready) if ($realtime / NS < PEAK_TIME) ready_before_peak = 1'b1;

  initial begin
    #(PULSE_START * NS);
    baseline_out  = vout;
    code          = trim;
    done_at_pulse = cal_done;
    err_at_pulse  = cal_err;
    #((PEAKING_TIME + READ_DELAY) * NS);
    held          = vout;
    ready_at_read = ready;
    $display("held = %.9f", held);
    $display("vin_peak = %.9f", vin_peak);
    $display("peak_error_mv = %.6f", (held - vin_peak) * 1.0e3);
    $display("baseline_mv = %.6f", (baseline_out - BASELINE) * 1.0e3);
    $display("trim_code = %0d", code);
    $display("ready_delay_ns = %.3f", (ready_time - PEAK_TIME) * NS);
    $display("ready_ok = %0d", !ready_before_peak && ready_at_read && done_at_pulse && !err_at_pulse);
    $finish;
  end

endmodule
