`timescale 1ns / 1ps
// Edges of the asynchronous inputs swept across CLK's rise on the routed netlist with SDF delays.

module pdh_cal_edges_tb;

  localparam real PERIOD = 1000.0;  // ns, CLK at 1 MHz, rising at 500 ns and every PERIOD after
  localparam real SPAN = 2.0;       // ns either side of CLK's rise
  localparam real STEP = 0.05;      // ns
  localparam int TARGET = 285;      // comparator: code + half unit below 71.25
  localparam int CAL_CLOCKS = 8 * `PDH_K + `PDH_NRST + `PDH_NTAPER + 2;
  localparam int RESET_CLOCKS = 1 + `PDH_NRST + `PDH_NTAPER;

  logic clk = 1'b0, rst_n = 1'b0, hold_rst = 1'b0, ready_raw = 1'b0;
  logic [6:0] trim;
  logic trim_half, cal, preset, rst, wk, frz, ready, cal_done, cal_err;

  // COMPARATOR
  // The model answers 200 ns after the code changes; in the rounding sweep the bench drives cal_cmp.
  logic model_cmp, forced_cmp = 1'b0, forcing = 1'b0;
  assign #200 model_cmp = (4 * trim + 2 * trim_half) < TARGET;
  wire cal_cmp = forcing ? forced_cmp : model_cmp;

  pdh_cal dut (
      .clk, .rst_n, .cal_cmp, .ready_raw, .hold_rst,
      .trim, .trim_half, .cal, .preset, .rst, .wk, .frz, .ready, .cal_done, .cal_err
  );

  initial $sdf_annotate(`SDF_FILE, dut);

  always #(PERIOD / 2) clk = ~clk;

  // The next rising edge of CLK, at least `ahead` ns from now
  function automatic real next_rise(input real ahead);
    real t = $realtime + ahead;
    return $ceil((t - 0.5 * PERIOD) / PERIOD) * PERIOD + 0.5 * PERIOD;
  endfunction

  int lost_states = 0;
  int split_decisions = 0;
  string failure;

  wire [15:0] outputs = {trim, trim_half, cal, preset, rst, wk, frz, ready, cal_done, cal_err};

  // RST_N released at the edge: CAL_DONE must rise CAL_CLOCKS rising edges after it, counting
  // the swept edge, or one more.
  task automatic release_at(input real offset);
    real edge_time;
    int clocks = 0;
    rst_n = 1'b0;
    #(2.0 * PERIOD);
    edge_time = next_rise(PERIOD);
    #(edge_time + offset - $realtime) rst_n = 1'b1;
    clocks = (offset >= 0.0) ? 1 : 0;
    while (!cal_done && !cal_err && clocks < CAL_CLOCKS + 8) begin
      @(posedge clk);
      #(100.0) clocks++;
    end
    failure = "";
    if ($isunknown(outputs)) failure = "unknown output";
    else if (!cal_done || cal_err) failure = "CAL did not end";
    else if (clocks != CAL_CLOCKS && clocks != CAL_CLOCKS + 1)
      failure = $sformatf("CAL_DONE %0d clocks after the edge", clocks);
    else if (!forcing && trim != 7'd71) failure = $sformatf("code %0d", trim);
  endtask

  // A peak in TRACK must set READY and freeze VIN
  task automatic peak;
    #(3.0 * PERIOD + 0.3 * PERIOD);
    ready_raw = 1'b1;
    #(300.0) ready_raw = 1'b0;
    #(100.0);
    if (failure == "" && !(ready && frz && !rst && !wk)) failure = "no READY in TRACK";
  endtask

  // One HOLD_RST cycle from TRACK with either edge at an offset from CLK's rise: the strong leg on
  // at once, TRACK again on the first or second rising edge after the fall and not before.
  logic saw_wk;
  always @(posedge wk) saw_wk = 1'b1;

  task automatic hold_cycle(input real rise_offset, input real fall_offset, input logic fall_swept);
    real rise_time, fall_time;
    int clocks = 0;
    failure = "";
    saw_wk = 1'b0;
    rise_time = fall_swept ? next_rise(PERIOD) + 0.3 * PERIOD : next_rise(PERIOD) + rise_offset;
    fall_time = fall_swept ? next_rise(rise_time + 6.0 * PERIOD - $realtime) + fall_offset
                           : rise_time + 6.0 * PERIOD - 0.6 * PERIOD;
    #(rise_time - $realtime) hold_rst = 1'b1;
    #(5.0);
    if (!rst || !frz || ready) failure = "strong leg or freeze late";
    #(fall_time - $realtime);
    if (failure == "" && !frz) failure = "TRACK before HOLD_RST fell";
    hold_rst = 1'b0;
    while (frz && clocks < RESET_CLOCKS + 4) begin
      @(posedge clk);
      #(100.0) clocks++;
    end
    if (failure != "") return;
    if ($isunknown(outputs)) failure = "unknown output";
    else if (cal_err || !cal_done) failure = "CAL_ERR or CAL_DONE lost";
    else if (frz || clocks > 2) failure = $sformatf("no TRACK %0d clocks after HOLD_RST fell", clocks);
    else if (!saw_wk) failure = "no weak leg in the cycle";
    if (failure == "") peak();
  endtask

  // The comparator's answer changing at a decision edge, the bench driving cal_cmp towards code
  // 63: decision 4 (bit 3) and decision 8 (the rounding). Every register must take the same answer,
  // so after bit 3 the code is the trial code with bit 3 either way and bit 2 set, and after the
  // rounding it is 63 or 64, with CAL_DONE either way.
  task automatic decision_at(input real offset, input logic first, input int decision);
    real edge_time;
    logic [6:0] trial, taken;
    forcing = 1'b1;
    fork
      release_at(0.3 * PERIOD);
      begin
        forced_cmp = 1'b0;
        for (int i = 1; i < decision; i++) begin
          @(posedge preset);
          #(200.0) forced_cmp = (trim < 7'd64);
          while (!preset && !cal_done) begin
            @(trim);
            #(200.0) forced_cmp = (trim < 7'd64);
          end
        end
        @(posedge preset);
        #(200.0) forced_cmp = first;
        trial = trim;
        edge_time = next_rise((`PDH_K - 1) * PERIOD);
        #(edge_time + offset - $realtime) forced_cmp = !first;
        #(PERIOD / 2) taken = trim;
        forced_cmp = (trim < 7'd64);
        if (decision < 8 && taken != (trial | 7'd4) && taken != ((trial & ~7'd8) | 7'd4))
          failure = $sformatf("code %0d after the decision on %0d", taken, trial);
        while (!cal_done && !cal_err) begin
          @(trim or cal_done or cal_err);
          #(200.0) forced_cmp = (trim < 7'd64);
        end
      end
    join
    if (failure == "" && decision == 8 && trim != 7'd63 && trim != 7'd64)
      failure = $sformatf("code %0d", trim);
    forcing = 1'b0;
  endtask

  task automatic count(input string name, input real offset, inout int total);
    if (failure != "") begin
      total++;
      $display("FAIL %s at %+.2f ns: %s", name, offset, failure);
    end
  endtask

  initial begin
    real offset;
    int points;
    points = $rtoi(2.0 * SPAN / STEP + 0.5) + 1;
    #(0.3 * PERIOD);
    for (int i = 0; i < points; i++) begin
      offset = -SPAN + i * STEP;
      release_at(offset);
      count("rst_n_release", offset, lost_states);
      if (failure == "") begin
        peak();
        count("rst_n_release", offset, lost_states);
      end
      hold_cycle(offset, 0.0, 1'b0);
      count("hold_rst_rise", offset, lost_states);
      hold_cycle(0.0, offset, 1'b1);
      count("hold_rst_fall", offset, lost_states);
      for (int decision = 4; decision <= 8; decision += 4) begin
        decision_at(offset, 1'b0, decision);
        count($sformatf("cal_cmp_rise_%0d", decision), offset, split_decisions);
        decision_at(offset, 1'b1, decision);
        count($sformatf("cal_cmp_fall_%0d", decision), offset, split_decisions);
      end
    end
    $display("edge_points = %0d", points);
    $display("lost_states = %0d", lost_states);
    $display("split_decisions = %0d", split_decisions);
    $finish;
  end

  initial begin
    #5.0e7;
    $fatal(1, "pdh_cal_edges_tb: time limit reached");
  end

endmodule
