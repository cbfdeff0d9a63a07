* core_fixture: the IP's analog part (pdh_analog) with the ADC's sampling capacitor on VOUT, for
* the block benches that set the modes and the trim code with static sources. SWF's output
* (swf_out) and the op-amp's (-) input (inn) are brought out, so that a bench can close the loop
* or break it there.
.include ../spice/pdh_analog.spice

.subckt core_fixture vdda vin vbl vout h swf_out inn ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
xana vdda 0 vin vbl vout swf_out inn h ibias_pin t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ 0 vdda cal calb 0 frz frzb rst 0 sense ready_a pdh_analog
cadc vout 0 2p
.ends
