.include pdh_core.spice

.subckt pdh_analog vdda vssa vin vbl vout swf inn h ibias
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf cal calb preset frz frzb rst wk sense
+ ready_a
xbias vdda vssa ibias ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias
xcore vdda vssa vin vbl vout swf inn h ib_op ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ thalf tbhalf cal calb preset frz frzb sense pdh_core
* output buffer: unity follower, its offset inside the loop through SWF
xbuf vdda vssa h vout vout ib_buf pdh_buffer
* peak-ready: 1 when VIN falls below VOUT by the comparator's built-in threshold
xcmp vdda vssa vin vout ready_a ib_cmp pdh_comp
* reset switch: strong leg for the clear, weak leg for the taper
xrst h vrst rst wk vssa pdh_rstsw
xvrst vdda vssa vbl ib_vrst vrst pdh_vrst
.ends
