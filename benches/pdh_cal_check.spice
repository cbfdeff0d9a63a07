* pdh_cal_check: the logic as the pedestal bench runs it, under the name pdh_cal. The deck includes
* this file ahead of top_fixture.spice, and ngspice keeps the first definition of a subcircuit, so
* pdh_top picks it up with no change to the product netlist. Same boundary as
* spice/pdh_cal_cosim.spice; only the compiled logic differs (benches/pdh_cal_check.sv).
.subckt pdh_cal vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 cal preset rst frz ready cal_done cal_err
.model pdh_cal_check_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pdh_cal_check.vvp"]
.model pdh_cal_check_in adc_bridge(in_low={0.5*vdd_dig} in_high={0.5*vdd_dig + 1u})
.model pdh_cal_check_out dac_bridge(out_low=0 out_high={vdd_dig} t_rise=1n t_fall=1n)
ain [clk rst_n cal_cmp ready_raw hold_rst] [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst] pdh_cal_check_in
artl [d_clk d_rst_n d_cal_cmp d_ready_raw d_hold_rst]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset d_rst d_frz d_ready d_cal_done d_cal_err]
+ pdh_cal_check_rtl
aout [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset d_rst d_frz d_ready d_cal_done d_cal_err]
+ [b_trim6 b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0 b_cal b_preset b_rst b_frz b_ready b_cal_done b_cal_err]
+ pdh_cal_check_out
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
xof b_frz vssd vssd vddd vddd frz sky130_fd_sc_hd__buf_2
xoy b_ready vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2
xod b_cal_done vssd vssd vddd vddd cal_done sky130_fd_sc_hd__buf_2
xoe b_cal_err vssd vssd vddd vddd cal_err sky130_fd_sc_hd__buf_2
.ends
