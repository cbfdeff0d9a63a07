`timescale 1ns / 1ps
// Reset test of pdh_cal: no output may be unknown once RST_N has been asserted.

module pdh_cal_reset_tb;

  localparam real PERIOD = 1000.0;  // ns, CLK at 1 MHz

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cal_cmp = 1'bx;
  logic ready_raw = 1'bx;
  logic hold_rst = 1'bx;
  logic [6:0] trim;
  logic trim_half, cal, preset, rst, wk, frz, ready, cal_done, cal_err;

  pdh_cal dut (
      .clk, .rst_n, .cal_cmp, .ready_raw, .hold_rst,
      .trim, .trim_half, .cal, .preset, .rst, .wk, .frz, .ready, .cal_done, .cal_err
  );

  wire [15:0] outputs = {trim, trim_half, cal, preset, rst, wk, frz, ready, cal_done, cal_err};

  always #(PERIOD / 2) clk = ~clk;

  // CHECK
  // Every output bit is sampled every 50 ns from one clock after RST_N falls; a bit counts once.
  // The trace at each falling clock edge lets the same test compare a netlist with the RTL.
  logic checking = 1'b0;
  logic [15:0] unknown = '0;

  always @(negedge clk) if (checking) $display("trace %0t %b", $time, outputs);

  always #50 begin
    if (checking) begin
      for (int i = 0; i < 16; i++) begin
        if ($isunknown(outputs[i]) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("unknown output bit %0d at %0t ns: %b", i, $time, outputs);
        end
      end
    end
  end

  // STIMULUS
  // The inputs stay unknown while RST_N is low, as from level shifters that are still powering up.
  // After the release cal_cmp follows a fixed pseudo-random sequence through CAL.
  logic [15:0] lfsr = 16'hace1;
  int clocks;

  initial begin
    #(0.3 * PERIOD) rst_n = 1'b0;
    @(posedge clk);
    @(negedge clk);
    checking = 1'b1;
    repeat (3) @(negedge clk);

    cal_cmp   = 1'b0;
    ready_raw = 1'b0;
    hold_rst  = 1'b0;
    #(0.2 * PERIOD) rst_n = 1'b1;

    // CAL with a random comparator, until CAL_DONE or CAL_ERR. The test reads no parameter of
    // pdh_cal, so that it runs on a netlist too; the limit of 1000 clocks only ends a stuck run.
    clocks = 0;
    while (!cal_done && !cal_err && clocks < 1000) begin
      @(negedge clk);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cal_cmp = lfsr[0];
      clocks++;
    end
    $display("CAL ended after %0d clocks: cal_done %b, cal_err %b, trim %0d", clocks, cal_done, cal_err,
             trim);

    // TRACK: a peak, then HOLD_RST, then TRACK again
    repeat (3) @(negedge clk);
    #(0.3 * PERIOD) ready_raw = 1'b1;
    #(0.4 * PERIOD) ready_raw = 1'b0;
    repeat (2) @(negedge clk);
    hold_rst = 1'b1;
    repeat (8) @(negedge clk);
    hold_rst = 1'b0;
    clocks = 0;
    while (frz && clocks < 1000) begin
      @(negedge clk);
      clocks++;
    end
    $display("TRACK again %0d clocks after HOLD_RST", clocks);
    repeat (3) @(negedge clk);

    // RST_N again, then the inputs unknown
    #(0.3 * PERIOD) rst_n = 1'b0;
    #(0.1 * PERIOD) {cal_cmp, ready_raw, hold_rst} = 3'bxxx;
    repeat (3) @(negedge clk);

    checking = 1'b0;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
