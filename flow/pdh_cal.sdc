current_design pdh_cal

# CLOCK
# CLK runs at 1 MHz nominal. It is constrained at 10 MHz (100 ns), because every path is a few ns
# long, so the tenfold margin costs nothing and keeps the slack figure meaningful.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
# 5% on cell and wire delays, late paths slower and early paths faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# cal_cmp and ready_raw come through the down-shifters, rst_n and hold_rst from outside the IP.
# Every input is timed as if launched by CLK. The sequencer samples hold_rst in several registers
# at once, and the release of rst_n reaches every register, so both must change away from the
# rising edge of CLK. The minimum delay is zero so that the hold checks see an input that changes
# right after the clock edge.
set inputs [get_ports {rst_n cal_cmp ready_raw hold_rst}]
set_input_delay -max [expr {0.3 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# OUTPUTS
# Every output drives an up-shifter, or a pin of the IP.
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# The READY latch is clocked by ready_raw and the arm register, not by CLK, so its flop has no
# clock in this file and is not timed.
