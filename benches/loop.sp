* loop: phase margin of the peak detector's loop, broken at the op-amp's (-) input
* The loop is opened between SWF's output and the op-amp's (-) input: a 1 TH inductor keeps it
* closed at dc, so that the operating point is the tracking one, and a 1 TF capacitor injects the
* ac test signal there. TRACK at VIN = 0.8 V with M5 at the maximum charging current, Ch x 0.92
* V/us = 9.2 uA, drawn out of H by a bench sink; then 10 %, 3 % and 1 % of it, and RESET. Trim
* code 64.
.include core_fixture.spice
.param vdd=3.3
* KLU for the ac solves: with the 1 TH and 1 TF of the break, Sparse 1.3 returned alternating
* garbage on the drawn core's extraction
.option klu
* the bench sink on H and the mode; the control section changes them between cases
.param isink_a=9.2u reset_on=0

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.8
rsrc vin_src vin 1k

* MODE LEVELS
vcal cal 0 0
vcalb calb 0 {vdd}
vfrz frz 0 {reset_on*vdd}
vfrzb frzb 0 {(1 - reset_on)*vdd}
vrst rst 0 {reset_on*vdd}

* CODE 64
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

* LOOP BREAK
lbrk swf_out inn 1T
cinj inn inj 1T
vinj inj 0 dc 0 ac 1
isink h 0 {isink_a}

* Every case re-reads the circuit (alterparam, then reset), so that its operating point is found
* from scratch and not from the previous case's solution. The time constant at 3 % is the
* closed loop's group delay at 20 kHz, far below the crossover: the lag of a ramp is its slope
* times this. The step that X's swing puts on H through M5 and M6 when the loop opens at the peak
* (R5) is measured in the capture bench, on the extracted core with its wiring.
.control
* 100 %
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac ph100 find tph at=ugf_hz
let pm_deg = 180 + ph100
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz

* 10 %
alterparam isink_a=0.92u
reset
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf10_hz when tdb=0
meas ac ph10 find tph at=ugf10_hz
let pm10_deg = 180 + ph10
let ugf10_mhz = ugf10_hz/1e6
print pm10_deg ugf10_mhz

* 3 %
alterparam isink_a=0.276u
reset
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf3_hz when tdb=0
meas ac ph3 find tph at=ugf3_hz
let pm3_deg = 180 + ph3
let ugf3_mhz = ugf3_hz/1e6
print pm3_deg ugf3_mhz
let cl = t/(1 + t)
let clph = cph(cl)
meas ac clph3 find clph at=20e3
let tau3_ns = -clph3/(2*pi*20e3)*1e9
print tau3_ns

* 1 %
alterparam isink_a=0.092u
reset
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf1_hz when tdb=0
meas ac ph1 find tph at=ugf1_hz
let pm1_deg = 180 + ph1
let ugf1_mhz = ugf1_hz/1e6
print pm1_deg ugf1_mhz

* RESET: H closed onto VRST, VBL on the input, no sink
alterparam isink_a=0
alterparam reset_on=1
reset
ac dec 40 100 1g
let t = -v(swf_out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugfr_hz when tdb=0
meas ac phr find tph at=ugfr_hz
let pm_reset_deg = 180 + phr
let ugfr_mhz = ugfr_hz/1e6
print pm_reset_deg ugfr_mhz
.endc
.end
