* analog_fixture: the IP's analog part (pdh_analog) with its modes and trim code set by parameters
* (code 0 to 127; half, cal_on, frz_on, rst_on, wk_on 0 or 1) and the ADC's sampling capacitor on
* VOUT. The including deck defines vin_src, and ties swf to inn or breaks the loop there.
.param code=64 half=0 cal_on=0 frz_on=0 rst_on=0 wk_on=0

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
rsrc vin_src vin 1k

* MODE LEVELS
vcal cal 0 {cal_on*vdd}
vcalb calb 0 {(1 - cal_on)*vdd}
vfrz frz 0 {frz_on*vdd}
vfrzb frzb 0 {(1 - frz_on)*vdd}
vrst rst 0 {rst_on*vdd}
vwk wk 0 {wk_on*vdd}
vpre preset 0 0

* TRIM CODE
vt6 t6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vtb6 tb6 0 {vdd*(1 - floor(code/64) + 2*floor(code/128))}
vtb5 tb5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vtb4 tb4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vtb3 tb3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vtb2 tb2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vtb1 tb1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vtb0 tb0 0 {vdd*(1 - code + 2*floor(code/2))}
vth thalf 0 {half*vdd}
vtbh tbhalf 0 {(1 - half)*vdd}

xana vdda 0 vin vbl vout swf inn h ibias_pin t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ thalf tbhalf cal calb preset frz frzb rst wk sense ready_a pdh_analog
cadc vout 0 2p
