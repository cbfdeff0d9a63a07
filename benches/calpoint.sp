* calpoint: the offset that CAL nulls against the offset that TRACK settles at, input at baseline
.include core_fixture.spice
.param vdd=3.3
vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.3
rsrc vin_src vin 1k

* TRACK first: cal = 0, frz = 0, reset switch off
vcal cal 0 0
vcalb calb 0 {vdd}
vfrz frz 0 0
vfrzb frzb 0 {vdd}
vrst rst 0 0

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

xcore vdda vin vbl vout h swf_out inn ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 core_fixture

* a static offset in series with the op-amp's (-) input, swept in CAL
vdv inn swf_out 0

.control
* TRACK: the loop settles at the keep-alive current, VOUT - VIN is the op-amp's offset there
op
let vddv = v(vdda)
set vddset = $&vddv
let halfv = vddv/2
set halfset = $&halfv
let track = (v(vout) - v(vin))*1000
set trackset = $&track

* CAL: M5 clamped, both inputs on VBL, reset switch on; the replica's sense is high while the
* op-amp's input difference (inn - inp) is below the offset that CAL nulls. Bisection by
* operating points: a swept dc analysis stalls in gmin stepping across the trip at ss_cold.
alter vcal dc = $vddset
alter vcalb dc = 0
alter vfrz dc = $vddset
alter vfrzb dc = 0
alter vrst dc = $vddset
set loset = -0.003
set hiset = 0.003
repeat 24
  let mid = ($loset + $hiset)/2
  set midset = $&mid
  alter vdv dc = $midset
  op
  let sv = v(xcore.sense)
  if sv > $halfset
    set loset = $midset
  else
    set hiset = $midset
  end
end
let trip = ($loset + $hiset)/2
let track_mv = $trackset
let cal_trip_mv = 1000*trip
let cal_track_diff_mv = cal_trip_mv - track_mv
print track_mv cal_trip_mv cal_track_diff_mv
.endc
.end
