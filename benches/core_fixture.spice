* core_fixture: the peak detector's analog loop assembled from its leaf cells as in
* spice/pdh_core.spice and spice/pdh_top.spice, with the op-amp's (-) input (inn) and SWF's output
* (swf_out) brought out, so that a bench can close the loop or break it there. Mode and trim levels
* are static inputs (TRACK and code 64 are set by the bench that includes it).
.subckt core_fixture vdda vin vbl vout h swf_out inn ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
xbias vdda 0 ibias_pin ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias
xswi vdda 0 vin inp vbl frzb frz pdh_inswitch
xswf vdda 0 vout swf_out vbl calb cal pdh_inswitch
xop vdda 0 inp inn h ib_op trim_l trim_r cal calb 0 frzb sense pdh_opamp
xdac vdda 0 ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 trim_l trim_r pdh_trimdac
xch h 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* estimated wire load on H, as in pdh_core
cwh h 0 15f
xbuf vdda 0 h vout vout ib_buf pdh_buffer
xcmp vdda 0 vin vout ready_a ib_cmp pdh_comp
xrst h vrst rst 0 pdh_rstsw
xvrst vdda 0 vbl ib_vrst vrst pdh_vrst
* the ADC's sampling capacitor
cadc vout 0 2p
.ends
