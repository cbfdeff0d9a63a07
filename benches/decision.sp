* decision: CAL decision time at half a trim step from each rail (run by hand at ss_cold and ff_hot)
.include ../spice/pdh_analog.spice
.param vdd=3.3
vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.3
rsrc vin_src vin 1k

* CAL: M5 clamped, both inputs on VBL, strong reset leg on
vcal cal 0 {vdd}
vcalb calb 0 0
vfrz frz 0 {vdd}
vfrzb frzb 0 0
vrst rst 0 {vdd}
vwk wk 0 0

* code 64
vt6 t6 0 {vdd}
vtb6 tb6 0 0
vt5 t5 0 0
vtb5 tb5 0 {vdd}
vt4 t4 0 0
vtb4 tb4 0 {vdd}
vt3 t3 0 0
vtb3 tb3 0 {vdd}
vt2 t2 0 0
vtb2 tb2 0 {vdd}
vt1 t1 0 0
vtb1 tb1 0 {vdd}
vt0 t0 0 0
vtb0 tb0 0 {vdd}

* preset for the first clock of the bit, 5 to 6 us, 2 ns edges
vpre preset 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)

xana vdda 0 vin vbl vout swf inn h ibias_pin t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ 0 vdda cal calb preset frz frzb rst wk sense ready_a pdh_analog
cadc vout 0 2p

* the offset at the op-amp's (-) input: the trip offset (vdv, found first) plus a step (vstep)
* from 3 mV on one side, which leaves X and the sense node at a rail, to half a step on the
* other side at the preset
vdv inn n1 0
vstep n1 swf pwl(0 0 1 0)

.control
op
let vddv = v(vdda)
set vddset = $&vddv
let s90 = 0.9*vddv
set s90set = $&s90
let s10 = 0.1*vddv
set s10set = $&s10
let halfv = vddv/2
set halfset = $&halfv

* the trip offset, preset off, by bisection of operating points
set loset = -0.003
set hiset = 0.003
repeat 24
  let mid = ($loset + $hiset)/2
  set midset = $&mid
  alter vdv dc = $midset
  op
  let sv = v(sense)
  if sv > $halfset
    set loset = $midset
  else
    set hiset = $midset
  end
end
let trip = ($loset + $hiset)/2
set tripset = $&trip
alter vdv dc = $tripset

* from 3 mV above (X high, sense low) to 0.15 mV below: sense must rise
alter @vstep[pwl] = [ 0 3m 5u 3m 5.002u -0.15m ]
tran 20n 40u
meas tran t_up when v(sense)=$s90set rise=last from=6u
let tu = (t_up - 6u)*1e6
set upset = $&tu

* from 3 mV below (X low, sense high) to 0.15 mV above: sense must fall
alter @vstep[pwl] = [ 0 -3m 5u -3m 5.002u 0.15m ]
tran 20n 40u
meas tran t_down when v(sense)=$s10set fall=last from=6u
let t_down_us = (t_down - 6u)*1e6
let t_up_us = $upset
let decision_us = t_up_us
if t_down_us > t_up_us
  let decision_us = t_down_us
end
let trip_mv = $tripset*1000
print trip_mv t_up_us t_down_us decision_us
.endc
.end
