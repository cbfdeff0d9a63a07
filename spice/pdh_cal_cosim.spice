* The logic as the benches simulate it: the RTL (rtl/pdh_cal.sv, compiled by `make logic`) run by
* Icarus inside ngspice through XSPICE's d_cosim, the plan's stand-in for the kit-cell netlist
* build/logic/pdh_cal.spice, which has the same ports.

* BOUNDARY OF THE CO-SIMULATED LOGIC
* Inputs come from kit cells and are read at half VDDD with no unknown band: a comparator caught at
* mid-level would otherwise give an unknown that poisons the search, where a real flip-flop resolves
* it. Each output leaves its bridge through a sky130_fd_sc_hd__buf_2, so no ideal edge drives a pin.
.subckt pdh_cal_io vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 trim_half cal preset rst wk frz ready cal_done cal_err d_clk d_rst_n d_cal_cmp
+ d_ready_raw d_hold_rst d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal
+ d_preset d_rst d_wk d_frz d_ready d_cal_done d_cal_err
.model pdh_cal_in adc_bridge(in_low={0.5*vdd_dig} in_high={0.5*vdd_dig + 1u})
.model pdh_cal_out dac_bridge(out_low=0 out_high={vdd_dig} t_rise=1n t_fall=1n)
ain [clk rst_n cal_cmp ready_raw hold_rst] [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst] pdh_cal_in
aout [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal d_preset d_rst d_wk
+ d_frz d_ready d_cal_done d_cal_err]
+ [b_trim6 b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0 b_trim_half b_cal b_preset b_rst b_wk
+ b_frz b_ready b_cal_done b_cal_err] pdh_cal_out
xo_trim6 b_trim6 vssd vssd vddd vddd trim6 sky130_fd_sc_hd__buf_2
xo_trim5 b_trim5 vssd vssd vddd vddd trim5 sky130_fd_sc_hd__buf_2
xo_trim4 b_trim4 vssd vssd vddd vddd trim4 sky130_fd_sc_hd__buf_2
xo_trim3 b_trim3 vssd vssd vddd vddd trim3 sky130_fd_sc_hd__buf_2
xo_trim2 b_trim2 vssd vssd vddd vddd trim2 sky130_fd_sc_hd__buf_2
xo_trim1 b_trim1 vssd vssd vddd vddd trim1 sky130_fd_sc_hd__buf_2
xo_trim0 b_trim0 vssd vssd vddd vddd trim0 sky130_fd_sc_hd__buf_2
xo_trim_half b_trim_half vssd vssd vddd vddd trim_half sky130_fd_sc_hd__buf_2
xo_cal b_cal vssd vssd vddd vddd cal sky130_fd_sc_hd__buf_2
xo_preset b_preset vssd vssd vddd vddd preset sky130_fd_sc_hd__buf_2
xo_rst b_rst vssd vssd vddd vddd rst sky130_fd_sc_hd__buf_2
xo_wk b_wk vssd vssd vddd vddd wk sky130_fd_sc_hd__buf_2
xo_frz b_frz vssd vssd vddd vddd frz sky130_fd_sc_hd__buf_2
xo_ready b_ready vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2
xo_cal_done b_cal_done vssd vssd vddd vddd cal_done sky130_fd_sc_hd__buf_2
xo_cal_err b_cal_err vssd vssd vddd vddd cal_err sky130_fd_sc_hd__buf_2
.ends

* THE RTL
* The outputs carry a fixed 50 ns delay, no less than the largest step of any bench (50 ns). When
* an output comes more than the delay before the end of the step that holds its input event, d_cosim
* cuts that step back to the event, and if the shortened step fails to converge ngspice returns to
* a time before the event that Icarus has already run ("time reversal ... in Icarus Shim VPI").
* A bench must never allow steps above 50 ns.
.subckt pdh_cal vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 trim_half cal preset rst wk frz ready cal_done cal_err
.model pdh_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pdh_cal.vvp"] delay=50n
xio vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cal preset rst wk frz ready cal_done cal_err d_clk d_rst_n d_cal_cmp d_ready_raw
+ d_hold_rst d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal d_preset
+ d_rst d_wk d_frz d_ready d_cal_done d_cal_err pdh_cal_io
artl [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal d_preset d_rst d_wk
+ d_frz d_ready d_cal_done d_cal_err] pdh_cal_rtl
.ends
