`timescale 1ns / 1ps
// Prints the clock counts of pdh_cal for a testbench that runs on a netlist.

module pdh_cal_counts;

  pdh_cal dut ();

  initial $display("%0d %0d %0d", dut.K, dut.NRST, dut.NTAPER);

endmodule
