* The logic runs as its co-simulated RTL; build/logic/pdh_cal.spice is the same subcircuit as kit
* cells.
.include pdh_cal_cosim.spice
.include pdh_analog.spice

.subckt pdh_top vdda vssa vddd vssd vin vbl vout ibias clk rst_n hold_rst ready cal_done cal_err
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
xana vdda vssa vin vbl vout fb fb h ibias t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ thalf tbhalf cal_a calb_a preset_a frz_a frzb_a rst_a wk_a sense ready_a pdh_analog

* UP-SHIFTERS, 1.8 V TO 3.3 V
xls6 vdda vddd vssa trim6 t6 tb6 pdh_lsup
xls5 vdda vddd vssa trim5 t5 tb5 pdh_lsup
xls4 vdda vddd vssa trim4 t4 tb4 pdh_lsup
xls3 vdda vddd vssa trim3 t3 tb3 pdh_lsup
xls2 vdda vddd vssa trim2 t2 tb2 pdh_lsup
xls1 vdda vddd vssa trim1 t1 tb1 pdh_lsup
xls0 vdda vddd vssa trim0 t0 tb0 pdh_lsup
xlsh vdda vddd vssa trim_half thalf tbhalf pdh_lsup
xlsc vdda vddd vssa cal cal_a calb_a pdh_lsup
xlsp vdda vddd vssa preset preset_a presetb_a pdh_lsup
xlsr vdda vddd vssa rst rst_a rstb_a pdh_lsup
xlsw vdda vddd vssa wk wk_a wkb_a pdh_lsup
xlsf vdda vddd vssa frz frz_a frzb_a pdh_lsup

* DOWN-SHIFTERS, INVERTING, AND KIT INVERTERS BACK TO THE TRUE SENSE
xld1 vddd vssd sense cal_cmp_n pdh_lsdn
xld2 vddd vssd ready_a ready_raw_n pdh_lsdn
xiv1 cal_cmp_n vssd vssd vddd vddd cal_cmp sky130_fd_sc_hd__inv_1
xiv2 ready_raw_n vssd vssd vddd vddd ready_raw sky130_fd_sc_hd__inv_1

xcal vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cal preset rst wk frz ready cal_done cal_err pdh_cal
.ends
