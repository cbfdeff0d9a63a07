* leak: net leakage on H at baseline with M5 clamped off, in TRACK (second review case 1)
* The whole analog part, with the op-amp's M5 clamped (cal = 1), the input switch on VIN at the
* baseline and the keep-alive sink on (frz = 0), and H held at 0.3 V by a bench source. The current
* that source gives is the net of every leakage on H and the keep-alive sink: it must flow out of H
* (downward), or H creeps up until READY fires with no pulse. The row sets 70 C.
* Figures (fA): leak_down_fa, the net downward current; keepalive_fa, the sink's own current, read
* as the change when frz turns the sink off; rest_up_fa, the net current into H with the sink off,
* from every other device on H (M6's drain from the clamped M5 among them). The extracted core keeps
* no device names, so both are read at the bench source.
.include core_fixture.spice
.param vdd=3.3 sink_on=1

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.3
rsrc vin_src vin 1k

* MODE LEVELS: M5 clamped and SWF on VBL (cal), input switch on VIN and keep-alive on (no frz)
vcal cal 0 {vdd}
vcalb calb 0 0
vfrz frz 0 {(1 - sink_on)*vdd}
vfrzb frzb 0 {sink_on*vdd}
vrst rst 0 0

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

xcore vdda vin vbl vout h swf_out swf_out ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 core_fixture

vh h 0 0.3

.control
op
let leak_down_fa = -i(vh)*1e15
set leak_down = "$&leak_down_fa"
print leak_down_fa

* SINK OFF: frz = 1 also moves SWI to VBL, which is the input's level here
alterparam sink_on=0
reset
op
let rest_up_fa = i(vh)*1e15
let keepalive_fa = $leak_down + rest_up_fa
print keepalive_fa rest_up_fa
.endc
.end
