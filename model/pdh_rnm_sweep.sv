`timescale 1ns / 1ps
// Linearity sweep of the real-number model: CAL, then one pulse an amplitude from a file, each read and cleared.

module pdh_rnm_sweep #(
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
    // timing of each pulse, in seconds
    parameter real BASELINE             = 0.3,
    parameter real PEAKING_TIME         = 2e-6,
    parameter real CLOCK_PERIOD         = 1e-6,
    parameter real RST_N_RELEASE        = 20e-6,
    parameter real FIRST_PULSE          = 71e-6,
    parameter real READ_AFTER_READY     = 1e-6,
    parameter real HOLD_DELAY           = 7e-6,
    parameter real HOLD_LENGTH          = 5e-6,
    parameter real PULSE_AFTER_HOLD     = 2e-6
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

  // STIMULUS
  // The amplitudes come one a line from the file named by +amplitudes=PATH.
  real amplitude = 0.0, pulse_start = 0.0, x;

  initial vbl = BASELINE;

  always #(CLOCK_PERIOD * NS / 2.0) clk = ~clk;

  initial #(RST_N_RELEASE * NS) rst_n = 1'b1;

  always #(TIME_STEP * NS) begin
    x   = ($realtime / NS - pulse_start) / PEAKING_TIME;
    vin = BASELINE + ((x > 0.0 && amplitude > 0.0) ? amplitude * x ** 4 * $exp(4.0 * (1.0 - x)) : 0.0);
  end

  // PULSES AND READS
  // Each value is read READ_AFTER_READY after READY, and no earlier than 1.5 us after the peak.
  string path;
  integer file, count, index = 0;
  real next, vin_peak, held, peak_time;

  always @(vin) if (vin > vin_peak) vin_peak = vin;

  initial begin
    if (!$value$plusargs("amplitudes=%s", path)) $fatal(1, "no +amplitudes=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    next = FIRST_PULSE;
    while ($fscanf(file, "%f", amplitude) == 1) begin
      index += 1;
      #(next * NS - $realtime);
      vin_peak    = BASELINE;
      pulse_start = next;
      peak_time   = next + PEAKING_TIME;
      #((PEAKING_TIME + 1.5e-6) * NS);
      if (!ready) begin
        fork
          @(posedge ready);
          #(10e-6 * NS);
        join_any
        disable fork;
      end
      #(READ_AFTER_READY * NS);
      held = vout;
      $display("pk%0d = %.9e", index, vin_peak);
      $display("hd%0d = %.9e", index, held);
      $display("ready%0d = %0d", index, ready);
      $display("code%0d = %0d", index, trim);
      if (HOLD_DELAY * NS > $realtime - peak_time * NS)
        #((peak_time + HOLD_DELAY) * NS - $realtime);
      hold_rst = 1'b1;
      #(HOLD_LENGTH * NS) hold_rst = 1'b0;
      amplitude = 0.0;
      next = $realtime / NS + PULSE_AFTER_HOLD;
    end
    $display("cal_done = %0d", cal_done);
    $display("cal_err = %0d", cal_err);
    $finish;
  end

endmodule
