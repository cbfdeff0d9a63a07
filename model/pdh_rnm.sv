`timescale 1ns / 1ps
// Real-number model of the peak detect and hold around its own calibration logic (rtl/pdh_cal.sv).

module pdh_rnm #(
    // Defaults: the model bench's figures at tt on the drawn core's extraction.
    // Op-amp and trim DAC, input-referred: VOUT - VIN in TRACK = OFFSET_64
    // + TRIM_STEP * (TRIM - 64) + HALF_UNIT * trim_half + GAIN_ERROR * (VIN - VBL)
    parameter real OFFSET_64            = 9.6e-6,      // V
    parameter real TRIM_STEP            = -0.2288e-3,  // V a code
    parameter real HALF_UNIT            = -0.1183e-3,  // V
    parameter real GAIN_ERROR           = 0.0,         // V/V
    // tracking loop: 1/(1 + TAU s + TAU TAU_TURNOFF s^2) from the input to VOUT
    parameter real TAU                  = 39.9e-9,     // s
    parameter real TAU_TURNOFF          = 29.4e-9,     // s, M5 keeps charging this long after the error turns
    // slopes of H (V/s): the keep-alive sink in TRACK, and every other leakage (HOLD droop)
    parameter real KEEPALIVE_SLOPE      = -40.9,
    parameter real DROOP                = -0.007,
    // comparator: ready_raw = 1 when VIN < VOUT - COMPARATOR_THRESHOLD, after COMPARATOR_DELAY
    parameter real COMPARATOR_THRESHOLD = 6.79e-3,     // V
    parameter real COMPARATOR_DELAY     = 270e-9,      // s
    // buffer and reset switch
    parameter real BUFFER_OFFSET        = 5.83e-3,     // V, VOUT - H
    parameter real VRST_DROP            = 20.0e-3,     // V, VBL - VRST
    parameter real TAU_STRONG           = 50e-9,       // s, strong leg (5 kOhm) on Ch
    parameter real TAU_WEAK             = 25e-6,       // s, weak leg (2.5 MOhm) on Ch
    parameter real TIME_STEP            = 0.5e-9       // s
) (
    input  var real  VIN,
    input  var real  VBL,
    output var real  VOUT,
    input  logic     CLK,
    input  logic     RST_N,
    input  logic     HOLD_RST,
    output logic     READY,
    output logic     CAL_DONE,
    output logic     CAL_ERR,
    output logic [6:0] TRIM
);

  logic trim_half, cal, preset, rst, wk, frz;
  logic cal_cmp;
  logic ready_raw = 1'b0;

  pdh_cal logic_cal (
      .clk(CLK),
      .rst_n(RST_N),
      .cal_cmp(cal_cmp),
      .ready_raw(ready_raw),
      .hold_rst(HOLD_RST),
      .trim(TRIM),
      .trim_half(trim_half),
      .cal(cal),
      .preset(preset),
      .rst(rst),
      .wk(wk),
      .frz(frz),
      .ready(READY),
      .cal_done(CAL_DONE),
      .cal_err(CAL_ERR)
  );

  // OFFSET AGAINST THE TRIM CODE
  // CAL nulls the same offset that TRACK settles at (the two differ by less than 0.2 mV on
  // transistors). A positive offset means that the code is still too low, as the replica senses it.
  real offset;
  assign offset = OFFSET_64 + TRIM_STEP * (real'(TRIM) - 64.0) + HALF_UNIT * real'(trim_half);

  assign cal_cmp = (offset > 0.0);

  // LOOP, HOLD NODE AND BUFFER
  // h is the hold node, and drive is the loop's error after its second pole. M5 only charges h, and it is
  // clamped off in CAL and in HOLD (cal). SWI gives the op-amp VBL whenever frz is high.
  real h = 0.0;
  real drive = 0.0;
  real vin_op, error, dh, vrst;

  initial VOUT = BUFFER_OFFSET;

  always #(TIME_STEP * 1.0e9) begin
    vin_op = frz ? VBL : VIN;
    error  = vin_op + offset + GAIN_ERROR * (vin_op - VBL) - VOUT;
    if (TAU_TURNOFF > 0.0) drive += (error - drive) * (1.0 - $exp(-TIME_STEP / TAU_TURNOFF));
    else drive = error;

    dh = DROOP;
    if (!cal && drive > 0.0) dh += drive / TAU;
    if (!frz) dh += KEEPALIVE_SLOPE;

    vrst = VBL - VRST_DROP;
    if (rst) h = vrst + (h - vrst) * $exp(-TIME_STEP / TAU_STRONG);
    if (wk) h = vrst + (h - vrst) * $exp(-TIME_STEP / TAU_WEAK);
    h += dh * TIME_STEP;

    VOUT = h + BUFFER_OFFSET;
  end

  // COMPARATOR
  // Transport delay on both edges; ready_raw is an input of the logic's asynchronous READY latch.
  wire below = (VIN < VOUT - COMPARATOR_THRESHOLD);

  always @(below) ready_raw <= #(COMPARATOR_DELAY * 1.0e9) below;

endmodule
