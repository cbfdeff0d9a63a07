* loop: phase margin of the peak detector's loop, broken at the op-amp's (-) input
* The core is assembled from its leaf cells in core_fixture.spice, with the loop opened
* between SWF's output and the op-amp's (-) input: a 1 TH inductor keeps it closed at dc (so the
* operating point is the tracking one) and a 1 TF capacitor injects the ac test signal there.
* TRACK at VIN = 0.8 V with M5 at the maximum charging current, Ch x 0.92 V/us = 9.2 uA, drawn
* out of H by a bench sink (at dc this stands for Ch charging at the steepest slope); then 10% and
* 1% of it, and RESET (reset switch on, no sink). Trim code 64.
.include core_fixture.spice
.param vdd=3.3
vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.8
rsrc vin_src vin 1k
* mode levels (static: no edges in this bench): TRACK, cal = 0, frz = 0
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

* the loop break
lbrk swf_out inn 1T
cinj inn inj 1T
vinj inj 0 dc 0 ac 1
* the charging current M5 must supply
isink h 0 9.2u

.control
op
let vddv = v(vdda)
set vddset = $&vddv
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac ph100 find tph at=ugf_hz
let pm_deg = 180 + ph100
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
alter isink dc = 0.92u
op
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf10 when tdb=0
meas ac ph10 find tph at=ugf10
let pm10_deg = 180 + ph10
print pm10_deg
alter isink dc = 0.092u
op
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf1 when tdb=0
meas ac ph1 find tph at=ugf1
let pm1_deg = 180 + ph1
print pm1_deg
* RESET: the reset switch closes H onto VRST, the input switch takes VBL, no sink
alter isink dc = 0
alter vrst dc = $vddset
alter vfrz dc = $vddset
alter vfrzb dc = 0
op
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugfr when tdb=0
meas ac phr find tph at=ugfr
let pm_reset_deg = 180 + phr
print pm_reset_deg
.endc
.end
