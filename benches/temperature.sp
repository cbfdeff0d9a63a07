* temperature: trimmed pedestal after a temperature change (second review case 2)
* The whole analog part in TRACK with the input at the baseline, settled (dc): the pedestal at a
* code is VOUT - VIN at the operating point, where M5 carries the keep-alive current. At -20 C a
* static search finds the code (successive approximation, then the nearer of c and c + 1); at that
* code the pedestal is read again at 70 C. temperature_shift_mv is the change, and sets the rule
* for rerunning CAL. The corner sets process, supply, resistors and capacitors; a row's samples
* give each run its own die.
.include core_fixture.spice
.param vdd=3.3
.param code=64

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.3
rsrc vin_src vin 1k

* MODE LEVELS: TRACK
vcal cal 0 0
vcalb calb 0 {vdd}
vfrz frz 0 0
vfrzb frzb 0 {vdd}
vrst rst 0 0

* CODE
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

xcore vdda vin vbl vout h swf_out swf_out ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 core_fixture

* A higher code lowers the pedestal. Every code is a fresh read of the circuit (alterparam, then
* reset), which keeps the run's mismatch, so no operating point is carried from the code before.
* The vectors are made before the first analysis, so that they outlive each operating point's plot.
.control
let found = 0
let trial = 0
let low = 0
let high = 0
let pedestal_low = 0
let pedestal_high = 0
let cold_mv = 0
let hot_mv = 0
let temperature_code = 0
let temperature_shift_mv = 0
foreach weight 64 32 16 8 4 2 1
let trial = found + $weight
alterparam code = $&trial
reset
option temp = -20
op
if v(vout) - v(vin) gt 0
let found = trial
end
end

let low = found
alterparam code = $&low
reset
option temp = -20
op
let pedestal_low = v(vout) - v(vin)
let high = found + 1
if high gt 127
let high = 127
end
alterparam code = $&high
reset
option temp = -20
op
let pedestal_high = v(vout) - v(vin)
if abs(pedestal_high) lt abs(pedestal_low)
let found = high
end

alterparam code = $&found
reset
option temp = -20
op
let cold_mv = (v(vout) - v(vin))*1000
option temp = 70
op
let hot_mv = (v(vout) - v(vin))*1000
let temperature_code = found
let temperature_shift_mv = hot_mv - cold_mv
print temperature_code cold_mv hot_mv temperature_shift_mv
.endc
.end
