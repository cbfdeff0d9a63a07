* The logic as the pedestal bench runs it, under the name pdh_cal: the product's boundary
* (pdh_cal_io, spice/pdh_cal_cosim.spice) around benches/pdh_cal_check.sv. The deck includes this
* file ahead of top_fixture.spice, and ngspice keeps the first definition of a subcircuit, so
* pdh_top picks it up with no change to the product netlist. The 50 ns output delay is the
* product's, for the same reason.
.subckt pdh_cal vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 trim_half cal preset rst wk frz ready cal_done cal_err
.model pdh_cal_check_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pdh_cal_check.vvp"] delay=50n
xio vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cal preset rst wk frz ready cal_done cal_err d_clk d_rst_n d_cal_cmp d_ready_raw
+ d_hold_rst d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal d_preset
+ d_rst d_wk d_frz d_ready d_cal_done d_cal_err pdh_cal_io
artl [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_cal d_preset d_rst d_wk
+ d_frz d_ready d_cal_done d_cal_err] pdh_cal_check_rtl
.ends
