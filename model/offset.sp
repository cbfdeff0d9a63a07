* model offset: VOUT - VIN in TRACK against the trim code and the half unit, at the baseline and at
* 0.8 V, with the buffer's offset (VOUT - H) and VBL - VRST
vin vin_src 0 {vin_level}
.param vin_level=0.3
vtie swf inn 0

.control
op
let offset_64_mv = 1000*(v(vout) - v(vin))
let buffer_offset_mv = 1000*(v(vout) - v(h))
let vrst_drop_mv = 1000*(v(vbl) - v(xana.vrst))
print offset_64_mv buffer_offset_mv vrst_drop_mv

alterparam code=48
reset
op
let offset_48_mv = 1000*(v(vout) - v(vin))
print offset_48_mv

alterparam code=80
reset
op
let offset_80_mv = 1000*(v(vout) - v(vin))
print offset_80_mv

alterparam code=64
alterparam half=1
reset
op
let offset_64_half_mv = 1000*(v(vout) - v(vin))
print offset_64_half_mv

alterparam half=0
alterparam vin_level=0.8
reset
op
let offset_64_high_mv = 1000*(v(vout) - v(vin))
print offset_64_high_mv
.endc
.end
