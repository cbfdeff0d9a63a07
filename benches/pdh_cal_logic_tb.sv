`timescale 1ns / 1ps
// Self-checking testbench of pdh_cal inside the real-number model of the IP.

module pdh_cal_logic_tb;

  localparam real PERIOD = 1000.0;     // ns, CLK at 1 MHz
  localparam real PEAKING = 2000.0;    // ns, CR-RC^4 peaking time
  localparam real BASELINE = 0.3;      // V
  localparam real TOLERANCE = 1.0e-3;  // V, held minus peak
  localparam real OFFSET = 2.0e-3;     // V, untrimmed offset of the main model
  localparam real SETTLE = 10.0;       // ns from an edge to the outputs that it moves

  // The trim step is set here rather than taken from the model's defaults, which follow the
  // drawn core, so that the offsets below stay inside the trim range.
  localparam real TRIM_STEP = -0.28e-3;  // V a code
  localparam real HALF_UNIT = -0.14e-3;  // V

  real vin = BASELINE, vbl = BASELINE, vout;
  logic clk = 1'b0, rst_n = 1'b0, hold_rst = 1'b0;
  logic ready, cal_done, cal_err;
  logic [6:0] trim;

  pdh_rnm #(.OFFSET_64(OFFSET), .TRIM_STEP(TRIM_STEP), .HALF_UNIT(HALF_UNIT)) dut (
      .VIN(vin), .VBL(vbl), .VOUT(vout), .CLK(clk), .RST_N(rst_n), .HOLD_RST(hold_rst),
      .READY(ready), .CAL_DONE(cal_done), .CAL_ERR(cal_err), .TRIM(trim)
  );

  // More untrimmed offsets for the CAL case, from near one end of the range to the other, and four
  // a quarter step either side of the half codes 50.5 and 80.5, where only the rounding decision
  // with the half unit gives the nearest code. They share every input with the main model.
  localparam int SPREAD = 8;
  function automatic real spread_offset(input int i);
    case (i)
      0:       return -17.4e-3;
      1:       return -6.1e-3;
      2:       return 0.05e-3;
      3:       return 15.2e-3;
      4:       return -13.75 * 0.28e-3;  // code 50.25
      5:       return -13.25 * 0.28e-3;  // code 50.75
      6:       return 16.25 * 0.28e-3;   // code 80.25
      default: return 16.75 * 0.28e-3;   // code 80.75
    endcase
  endfunction

  logic [6:0] spread_trim[SPREAD];
  logic spread_done[SPREAD], spread_err[SPREAD];

  for (genvar i = 0; i < SPREAD; i++) begin : spread
    real spread_vout;
    logic spread_ready;
    pdh_rnm #(.OFFSET_64(spread_offset(i)), .TRIM_STEP(TRIM_STEP), .HALF_UNIT(HALF_UNIT)) model (
        .VIN(vbl), .VBL(vbl), .VOUT(spread_vout), .CLK(clk), .RST_N(rst_n), .HOLD_RST(hold_rst),
        .READY(spread_ready), .CAL_DONE(spread_done[i]), .CAL_ERR(spread_err[i]),
        .TRIM(spread_trim[i])
    );
  end

  // CLOCK
  // Clearing clk_run stops CLK at its next fall, so it rests low.
  logic clk_run = 1'b1;
  always #(PERIOD / 2) if (clk_run || clk) clk = ~clk;

  // PULSES
  // Up to two CR-RC^4 pulses on VIN, each set by its start time (ns) and amplitude (V).
  real pulse_start[2] = '{0.0, 0.0};
  real pulse_amplitude[2] = '{0.0, 0.0};

  function automatic real shape(input real t);
    real x;
    if (t <= 0.0) return 0.0;
    x = t / PEAKING;
    return x ** 4 * $exp(4.0 * (1.0 - x));
  endfunction

  always #1 vin = vbl + pulse_amplitude[0] * shape($realtime - pulse_start[0])
                      + pulse_amplitude[1] * shape($realtime - pulse_start[1]);

  // CHECKS
  string case_name;
  int case_failures;
  int total_failures = 0;

  task automatic fail(input string message);
    case_failures++;
    $display("FAIL %s at %.3f us: %s", case_name, $realtime / 1000.0, message);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("%s_failures = %0d", case_name, case_failures);
    total_failures += case_failures;
  endtask

  // Every preset pulse lasts one clock.
  int preset_pulses = 0;
  real preset_rise = -1.0;
  always @(posedge dut.preset) begin
    preset_pulses++;
    preset_rise = $realtime;
  end
  always @(negedge dut.preset)
    if (preset_rise >= 0.0 && magnitude($realtime - preset_rise - PERIOD) > SETTLE)
      fail($sformatf("preset pulse of %.0f ns", $realtime - preset_rise));

  // READY must not rise while ready_quiet is set, and must not fall while ready_kept is set.
  logic ready_quiet = 1'b0;
  logic ready_kept = 1'b0;
  always @(posedge ready) if (ready_quiet) fail("READY rose");
  always @(negedge ready) if (ready_kept) fail("READY fell before HOLD_RST");

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // The code nearest to the null of an offset, on the model's own trim step
  function automatic int null_code(input real offset);
    int best = 0;
    for (int c = 1; c < 128; c++)
      if (magnitude(offset + dut.TRIM_STEP * (c - 64)) < magnitude(offset + dut.TRIM_STEP * (best - 64)))
        best = c;
    return best;
  endfunction

  // Clock counts of pdh_cal: from the RTL inside the model, or given with a netlist, which has no
  // parameters
  int decision_clocks, reset_clocks, taper_clocks;

  initial begin
`ifdef PDH_NETLIST
    decision_clocks = `PDH_K;
    reset_clocks = `PDH_NRST;
    taper_clocks = `PDH_NTAPER;
`else
    decision_clocks = dut.logic_cal.K;
    reset_clocks = dut.logic_cal.NRST;
    taper_clocks = dut.logic_cal.NTAPER;
`endif
  end

  function automatic int cal_clocks;
    return 8 * decision_clocks + reset_clocks + taper_clocks + 2;
  endfunction

  // The shortest HOLD_RST that ends in the weak leg: the clock that samples its rise, the strong
  // reset and the taper, and never less than the datasheet's 5 us
  function automatic real hold_length;
    real clocks = (1 + reset_clocks + taper_clocks) * PERIOD;
    return (clocks > 5000.0) ? clocks : 5000.0;
  endfunction

  // STEPS
  // RST_N low for three clocks, released between edges, then CAL: CAL_DONE must rise at exactly
  // cal_clocks() rising edges after the release, after one preset pulse a decision, with READY low
  // throughout.
  task automatic calibrate(input logic expect_error = 1'b0);
    int clocks = 0;
    ready_quiet = 1'b1;
    ready_kept = 1'b0;
    rst_n = 1'b0;
    #(SETTLE);
    if (ready || cal_done || cal_err || trim != 7'd64) fail("outputs not cleared by RST_N");
    repeat (3) @(negedge clk);
    if (dut.preset || !dut.rst || dut.wk || !dut.frz) fail("preset, rst, wk or frz wrong in RST_N");
    #(0.2 * PERIOD) rst_n = 1'b1;
    preset_pulses = 0;
    while (!cal_done && !cal_err && clocks < cal_clocks() + 8) begin
      @(posedge clk);
      #(SETTLE) clocks++;
    end
    if (expect_error) begin
      if (!cal_err) fail("no CAL_ERR");
    end else begin
      if (cal_err) fail("CAL_ERR set");
      if (!cal_done) fail("no CAL_DONE");
      else if (clocks != cal_clocks())
        fail($sformatf("CAL_DONE after %0d clocks, not %0d", clocks, cal_clocks()));
      if (preset_pulses != 8) fail($sformatf("%0d preset pulses in CAL, not 8", preset_pulses));
    end
  endtask

  // Baseline for a while, then a pulse whose peak must be held: READY after the peak and within
  // 3 us of it, VOUT within TOLERANCE of the peak 1 us after READY.
  task automatic capture(input real amplitude, output real held);
    #(5.0 * PERIOD);
    pulse_start[0] = $realtime;
    pulse_amplitude[0] = amplitude;
    judge(held);
  endtask

  // The pulse set in pulse_start[0] and pulse_amplitude[0] must be held as above.
  task automatic judge(output real held);
    real amplitude = pulse_amplitude[0];
    real peak_time = pulse_start[0] + PEAKING;
    ready_quiet = 1'b0;
    fork
      @(posedge ready);
      #(peak_time + 3000.0 - $realtime);
    join_any
    disable fork;
    held = 0.0;
    if (!ready) begin
      fail($sformatf("no READY for a %.3f V pulse", amplitude));
    end else begin
      if ($realtime < peak_time) fail($sformatf("READY %.0f ns before the peak", peak_time - $realtime));
      ready_kept = 1'b1;
      #(PERIOD);
      held = vout;
      if (magnitude(held - vbl - amplitude) > TOLERANCE)
        fail($sformatf("held %.3f mV from the %.3f V peak", (held - vbl - amplitude) * 1e3, amplitude));
    end
  endtask

  // HOLD_RST of hold_length(), 7 us after the last peak: READY must fall with it and stay low
  // after it.
  task automatic clear(input real last_peak);
    if ($realtime < last_peak + 7000.0) #(last_peak + 7000.0 - $realtime);
    ready_kept = 1'b0;
    ready_quiet = 1'b1;
    hold_rst = 1'b1;
    #(SETTLE) if (ready) fail("READY not cleared by HOLD_RST");
    #(hold_length() - SETTLE) hold_rst = 1'b0;
    pulse_amplitude = '{0.0, 0.0};
    repeat (4) @(negedge clk);
  endtask

  // CASES
  int reference_code;
  real held, first;
  logic first_answer, late;
  wire lead_to_63 = (trim < 7'd64);
  real last_rise = 0.0;
  always @(posedge clk) last_rise = $realtime;
  real decision_edge;

  initial begin
    #(0.3 * PERIOD);

    // Normal CAL at five offsets, then one capture
    begin_case("normal_cal");
    calibrate();
    reference_code = trim;
    if (trim != null_code(OFFSET)) fail($sformatf("code %0d, the null is at %0d", trim, null_code(OFFSET)));
    for (int i = 0; i < SPREAD; i++) begin
      if (!spread_done[i] || spread_err[i]) fail($sformatf("offset %0d: CAL did not end", i));
      if (spread_trim[i] != null_code(spread_offset(i)))
        fail($sformatf("offset %.2f mV: code %0d, the null is at %0d", spread_offset(i) * 1e3,
                       spread_trim[i], null_code(spread_offset(i))));
    end
    capture(0.5, held);
    clear(pulse_start[0] + PEAKING);
    end_case();

    // cal_cmp stuck at 0, then at 1: CAL_ERR and never CAL_DONE, READY quiet through a pulse
    for (int level = 0; level < 2; level++) begin
      begin_case(level ? "stuck_high" : "stuck_low");
      if (level) force dut.cal_cmp = 1'b1;
      else force dut.cal_cmp = 1'b0;
      calibrate(1'b1);
      if (trim != (level ? 7'd127 : 7'd0)) fail($sformatf("code %0d with cal_cmp stuck", trim));
      pulse_start[0] = $realtime + PERIOD;
      pulse_amplitude[0] = 0.5;
      #(20.0 * PERIOD);
      if (cal_done || !cal_err) fail("CAL_ERR not kept, or CAL_DONE set");
      pulse_amplitude[0] = 0.0;
      release dut.cal_cmp;
      end_case();
    end

    // A 0.8 V pulse in the middle of CAL leaves the code and the timing as they were
    begin_case("pulse_in_cal");
    fork
      calibrate();
      begin
        #(15.0 * PERIOD);
        pulse_start[0] = $realtime;
        pulse_amplitude[0] = 0.8;
      end
    join
    if (trim != reference_code) fail($sformatf("code %0d, %0d without the pulse", trim, reference_code));
    if (vout > vbl + TOLERANCE)
      fail($sformatf("VOUT %.3f mV above VBL at TRACK entry", (vout - vbl) * 1e3));
    pulse_amplitude[0] = 0.0;
    capture(0.5, held);
    clear(pulse_start[0] + PEAKING);
    end_case();

    // HOLD_RST rising 1 us into a 0.5 V pulse and held until 7 us after its peak: no READY for
    // that pulse, and the next one is held
    begin_case("hold_rst_in_rise");
    calibrate();
    ready_quiet = 1'b1;
    #(5.0 * PERIOD);
    pulse_start[0] = $realtime;
    pulse_amplitude[0] = 0.5;
    #(1000.0) hold_rst = 1'b1;
    #(PEAKING - 1000.0 + 7000.0) hold_rst = 1'b0;
    if (vout > vbl + TOLERANCE)
      fail($sformatf("VOUT %.3f mV above VBL as HOLD_RST falls", (vout - vbl) * 1e3));
    #(10.0 * PERIOD);
    pulse_amplitude[0] = 0.0;
    capture(0.3, held);
    clear(pulse_start[0] + PEAKING);

    // READY is armed one clock into TRACK: a ready_raw already high as HOLD_RST falls sets it at
    // the second clock after the fall, and not before
    #(5.0 * PERIOD);
    ready_quiet = 1'b0;
    hold_rst = 1'b1;
    #(hold_length()) hold_rst = 1'b0;
    force dut.ready_raw = 1'b1;
    @(posedge clk);
    #(PERIOD - SETTLE) if (ready) fail("READY set before the clock that arms it");
    #(2.0 * SETTLE) if (!ready) fail("READY not set by a ready_raw already high as it is armed");
    force dut.ready_raw = 1'b0;
    #1 release dut.ready_raw;
    clear(0.0);

    // HOLD_RST released 0.8 us into a 0.5 V rise: TRACK begins about 1 us into the rise, and the
    // peak is held
    #(5.0 * PERIOD);
    hold_rst = 1'b1;
    pulse_start[0] = $realtime + hold_length() - 800.0;
    pulse_amplitude[0] = 0.5;
    #(hold_length()) hold_rst = 1'b0;
    judge(held);
    clear(pulse_start[0] + PEAKING);
    end_case();

    // A larger pulse 2.5 us after the first peak, before HOLD_RST: READY and VOUT are kept
    begin_case("second_pulse");
    calibrate();
    capture(0.5, first);
    pulse_start[1] = pulse_start[0] + PEAKING + 2500.0;
    pulse_amplitude[1] = 0.8;
    #(pulse_start[1] + PEAKING + 1000.0 - $realtime);
    if (magnitude(vout - first) > TOLERANCE)
      fail($sformatf("held value moved %.3f mV with the second pulse", (vout - first) * 1e3));
    if (!ready) fail("READY lost");
    clear(pulse_start[1] + PEAKING);
    end_case();

    // CLK stopped as CAL_DONE rises: a pulse is still held. CLK runs again before HOLD_RST, and
    // stops once more in HOLD after the next READY, with READY and the held value kept.
    begin_case("clock_stopped");
    calibrate();
    clk_run = 1'b0;
    capture(0.5, held);
    #(5.0 * PERIOD);
    if (magnitude(vout - held) > TOLERANCE) fail("held value moved with CLK stopped");
    clk_run = 1'b1;
    #(3.0 * PERIOD);
    clear(pulse_start[0] + PEAKING);
    capture(0.4, held);
    clk_run = 1'b0;
    #(20.0 * PERIOD);
    if (!ready) fail("READY lost with CLK stopped in HOLD");
    if (magnitude(vout - held) > TOLERANCE) fail("held value moved with CLK stopped in HOLD");
    clk_run = 1'b1;
    #(3.0 * PERIOD);
    clear(pulse_start[0] + PEAKING);
    end_case();

    // The legs through a HOLD_RST of 10 us that rises and falls between clock edges. The strong leg
    // follows the rise at once and hands over to the weak leg at the (NRST + 1)th rising edge; the
    // weak leg stays on while HOLD_RST does and opens as it falls; SWI takes VIN at the next rising
    // edge and not before. READY freezes VIN at once.
    begin_case("reset_legs");
    calibrate();
    #(5.0 * PERIOD);
    if (dut.rst || dut.wk || dut.frz) fail("rst, wk or frz set in TRACK");
    @(negedge clk);
    #(0.3 * PERIOD);
    ready_quiet = 1'b1;
    hold_rst = 1'b1;
    #(SETTLE) if (!dut.rst || dut.wk || !dut.frz) fail("rst, wk and frz not 1, 0, 1 as HOLD_RST rises");
    for (int edge_count = 1; edge_count <= 9; edge_count++) begin
      @(posedge clk);
      #(SETTLE);
      if (!dut.frz) fail($sformatf("frz low at edge %0d of HOLD_RST", edge_count));
      if (edge_count <= reset_clocks) begin
        if (!dut.rst || dut.wk) fail($sformatf("strong leg not alone at edge %0d of HOLD_RST", edge_count));
      end else if (dut.rst || !dut.wk) begin
        fail($sformatf("weak leg not alone at edge %0d of HOLD_RST", edge_count));
      end
    end
    #(0.2 * PERIOD) hold_rst = 1'b0;
    #(SETTLE) if (dut.rst || dut.wk || !dut.frz) fail("rst, wk and frz not 0, 0, 1 as HOLD_RST falls");
    @(posedge clk);
    #(SETTLE) if (dut.rst || dut.wk || dut.frz) fail("no TRACK at the clock after HOLD_RST fell");
    capture(0.5, held);
    #(SETTLE) if (!dut.frz) fail("frz not set with READY");
    clear(pulse_start[0] + PEAKING);
    end_case();

    // The rounding answer changing at its decision edge, with the search led to code 63: taken
    // when it changes 10 ns before the edge and not when it changes 1 ps after it, so the code ends
    // at 63 or 64 as that answer says.
    begin_case("cmp_at_edge");
    for (int order = 0; order < 4; order++) begin
      first_answer = order[0];
      late = order[1];
      force dut.cal_cmp = lead_to_63;
      fork
        calibrate();
        begin
          #(SETTLE) wait (dut.trim_half || cal_done || cal_err);
          if (!dut.trim_half) begin
            fail("no rounding decision");
          end else begin
            force dut.cal_cmp = first_answer;
            decision_edge = last_rise + decision_clocks * PERIOD;
            #(decision_edge + (late ? 0.001 : -SETTLE) - $realtime) force dut.cal_cmp = !first_answer;
          end
        end
      join
      release dut.cal_cmp;
      if (trim != 7'd63 + 7'(late ? first_answer : !first_answer))
        fail($sformatf("code %0d with cal_cmp leaving %b %s the edge", trim, first_answer,
                       late ? "after" : "before"));
    end
    end_case();

    // RST_N in HOLD with READY set, then again in the middle of CAL: a full new CAL
    begin_case("rst_n_again");
    calibrate();
    capture(0.5, held);
    ready_kept = 1'b0;
    rst_n = 1'b0;
    #(SETTLE)
      if (ready || cal_done || cal_err || trim != 7'd64) fail("outputs not cleared by RST_N in HOLD");
    ready_quiet = 1'b1;
    #(2.0 * PERIOD) rst_n = 1'b1;
    #(20.0 * PERIOD);
    if (trim == 7'd64) fail("CAL not under way");
    calibrate();
    if (trim != reference_code) fail($sformatf("code %0d after RST_N, %0d before", trim, reference_code));
    capture(0.5, held);
    clear(pulse_start[0] + PEAKING);
    end_case();

    $display("failures = %0d", total_failures);
    $finish;
  end

  // A bench that hangs must fail
  initial begin
    #2.0e6;
    $fatal(1, "pdh_cal_logic_tb: time limit reached in case %s", case_name);
  end

endmodule
