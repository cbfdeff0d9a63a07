current_design pdh_cal

# The READY latch is cleared through its asynchronous reset pin, and its clear must be timed
# through that pin to READY, which OpenSTA does only with this switch.
set sta_preset_clear_arcs_enabled 1

# CLOCK
# CLK runs at 1 MHz nominal. It is constrained at 10 MHz (100 ns), because every path is a few ns
# long, so the tenfold margin costs nothing and keeps the slack figure meaningful.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The comparator's ready_raw clocks the READY latch through the arm gate. It has no phase relation
# to CLK, so the two clocks are asynchronous groups. The arm and the latch's clear are sequenced by
# the logic instead: the clear is released on entry to WEAK, a clock before the arm can rise.
create_clock -name ready_raw -period $period [get_ports ready_raw]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ready_raw]

# DERATE
# 5% on cell and wire delays, late paths slower and early paths faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# cal_cmp comes through a down-shifter, rst_n and hold_rst from outside the IP, all three with no
# phase relation to CLK. rst_n and hold_rst each reach one register, and cal_cmp one register a
# decision, so only their path lengths are timed (as if launched by CLK). They have no hold or
# removal check, because an edge at any time only moves the sequence by a whole clock.
set inputs [get_ports {rst_n cal_cmp hold_rst}]
set input_delay [expr {0.3 * $period}]
set_input_delay -max $input_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_false_path -hold -from $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# Every output drives an up-shifter, or a pin of the IP.
set outputs [get_ports {trim[*] trim_half cal preset rst wk frz cal_done cal_err}]
set_output_delay -max [expr {0.3 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 [all_outputs]

# READY
# READY follows ready_raw, and its clear follows hold_rst, within 10 ns of logic. The same bound
# holds the latch's clear pin, from the sequencer and from hold_rst.
set ready_budget 10.0
set ready_ends [concat [get_ports ready] [all_registers -clock ready_raw -async_pins]]
set_max_delay $ready_budget -to $ready_ends
set_max_delay [expr {$input_delay + $ready_budget}] -from $inputs -to $ready_ends
