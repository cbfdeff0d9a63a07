* pdh_cal as the benches simulate it: the RTL (rtl/pdh_cal.sv, compiled by `make logic` into
* build/logic/pdh_cal.vvp) run by Icarus inside ngspice through XSPICE's d_cosim.
* This is the plan's stand-in for the kit-cell netlist (build/logic/pdh_cal.spice, same ports):
* a whole-circuit run with the logic as kit transistors took 7.5 minutes against the plan's 3, and
* its flip-flops mis-clocked under ngspice (docs/failures.md F8, F10; docs/review.md R8).
* At every boundary a kit cell on VDDD stands between the ideal bridge and the analog: inputs come
* from kit cells already (the benches' buffers, the inverters after the down-shifters) and are read
* by adc_bridges at half VDDD, with no band between 0 and 1: a comparator output caught at mid-level
* would otherwise be an unknown that poisons the whole search, where a real flip-flop resolves it; each output leaves a dac_bridge (1 ns edges) through a
* sky130_fd_sc_hd__buf_2, so no ideal edge drives an up-shifter or a pin.
.subckt pdh_cal vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 cal preset rst wk frz ready cal_done cal_err
.model pdh_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pdh_cal.vvp"]
.model pdh_cal_in adc_bridge(in_low={0.5*vdd_dig} in_high={0.5*vdd_dig + 1u})
.model pdh_cal_out dac_bridge(out_low=0 out_high={vdd_dig} t_rise=1n t_fall=1n)
ain [clk rst_n cal_cmp ready_raw hold_rst] [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst] pdh_cal_in
artl [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset d_rst d_wk d_frz d_ready d_cal_done d_cal_err]
+ pdh_cal_rtl
aout [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset d_rst d_wk d_frz d_ready d_cal_done d_cal_err]
+ [b_trim6 b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0 b_cal b_preset b_rst b_wk b_frz b_ready b_cal_done b_cal_err]
+ pdh_cal_out
xo6 b_trim6 vssd vssd vddd vddd trim6 sky130_fd_sc_hd__buf_2
xo5 b_trim5 vssd vssd vddd vddd trim5 sky130_fd_sc_hd__buf_2
xo4 b_trim4 vssd vssd vddd vddd trim4 sky130_fd_sc_hd__buf_2
xo3 b_trim3 vssd vssd vddd vddd trim3 sky130_fd_sc_hd__buf_2
xo2 b_trim2 vssd vssd vddd vddd trim2 sky130_fd_sc_hd__buf_2
xo1 b_trim1 vssd vssd vddd vddd trim1 sky130_fd_sc_hd__buf_2
xo0 b_trim0 vssd vssd vddd vddd trim0 sky130_fd_sc_hd__buf_2
xoc b_cal vssd vssd vddd vddd cal sky130_fd_sc_hd__buf_2
xop b_preset vssd vssd vddd vddd preset sky130_fd_sc_hd__buf_2
xor b_rst vssd vssd vddd vddd rst sky130_fd_sc_hd__buf_2
xow b_wk vssd vssd vddd vddd wk sky130_fd_sc_hd__buf_2
xof b_frz vssd vssd vddd vddd frz sky130_fd_sc_hd__buf_2
xoy b_ready vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2
xod b_cal_done vssd vssd vddd vddd cal_done sky130_fd_sc_hd__buf_2
xoe b_cal_err vssd vssd vddd vddd cal_err sky130_fd_sc_hd__buf_2
.ends
