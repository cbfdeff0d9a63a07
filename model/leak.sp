* model leak: currents into H held at 0.8 V by a bench source, M5 clamped (cal = 1), with the
* keep-alive sink on (TRACK, frz = 0) and off (HOLD, frz = 1)
vin vin_src 0 0.3
vtie swf inn 0
vh h 0 0.8

.control
alterparam cal_on=1
reset
op
let track_into_h_fa = i(vh)*1e15
print track_into_h_fa

alterparam frz_on=1
reset
op
let hold_into_h_fa = i(vh)*1e15
print hold_into_h_fa
.endc
.end
