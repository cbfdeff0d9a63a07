* core_leak: leakage into H of the drawn core in HOLD (M5 clamped, keep-alive sink off), DC
* H is held by a source at 1.3 V in one copy and at 0.315 V in the other; the current that the
* source takes is the current the core pushes into H. h_leak_pa is the larger of the two, with its sign.
.param vdd=3.3

vdda vdda 0 {vdd}
vssa vssa 0 0
vbl vbl 0 0.3
vin vin 0 0.3
ibop ib_op 0 5u
ibdac ib_dac 0 1u
ibop2 ib_op2 0 5u
ibdac2 ib_dac2 0 1u

* HOLD: cal and frz high; trim code 64
vcal cal 0 {vdd}
vcalb calb 0 0
vfrz frz 0 {vdd}
vfrzb frzb 0 0
vpre preset 0 0
vt6 t6 0 {vdd}
vtl tlow 0 0
vtbl tblow 0 0
vtb tbhigh 0 {vdd}

xhigh vdda vssa vin vbl vout_h swf_h swf_h h_h ib_op ib_dac t6 tlow tlow tlow tlow tlow tlow
+ tblow tbhigh tbhigh tbhigh tbhigh tbhigh tbhigh tlow tbhigh cal calb preset frz frzb sense_h pdh_core
vhigh h_h 0 1.3
vouth vout_h 0 1.3

xlow vdda vssa vin vbl vout_l swf_l swf_l h_l ib_op2 ib_dac2 t6 tlow tlow tlow tlow tlow tlow
+ tblow tbhigh tbhigh tbhigh tbhigh tbhigh tbhigh tlow tbhigh cal calb preset frz frzb sense_l pdh_core
vlow h_l 0 0.315
voutl vout_l 0 0.315

.control
set num_threads=1
op
let leak_high = i(vhigh) * 1e12
let leak_low = i(vlow) * 1e12
let worst = (abs(leak_high) gt abs(leak_low)) * leak_high + (abs(leak_high) le abs(leak_low)) * leak_low
echo "h_leak_high_pa = $&leak_high"
echo "h_leak_low_pa = $&leak_low"
echo "h_leak_pa = $&worst"
.endc
.end
