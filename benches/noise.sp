* noise: input-referred noise of the tracking loop, from .noise of the closed loop (an estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is the
* small-signal noise of the tracking loop: TRACK at VIN = 0.8 V with M5 at the maximum charging
* current (a 9.2 uA bench sink on H stands for Ch charging at the steepest slope), integrated over
* the shaper's band, 1 kHz to 1 MHz, and referred to the input source. The kT/C of Ch that the
* loop samples when it opens is added: sqrt(kT/Ch), 20 uV at 27 C, at the run's temperature.
.include core_fixture.spice
.param vdd=3.3
vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.8 ac 1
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

vclose swf_out inn 0
* the simulation's temperature as a voltage, for kT/C
btemp tnode 0 v = temper
rtemp tnode 0 1meg
isink h 0 9.2u

.control
op
let tempc = v(tnode)
set tc = $&tempc
noise v(vout) vin dec 20 1k 1meg 1
setplot noise2
let ktc_uv = sqrt(1.380649e-23*(273.15 + $tc)/10e-12)*1e6
let loop_uv = inoise_total*1e6
let noise_uv = sqrt(loop_uv^2 + ktc_uv^2)
print loop_uv ktc_uv noise_uv
.endc
.end
