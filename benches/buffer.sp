pdh buffer: loop gain of the unity follower, loop broken at the (-) input fb
* The follower is closed through Vi (out -> fb) at dc. Loop gain by double injection
* (Middlebrook): one .ac with the series voltage Vi, one with the shunt current Ii at out;
* the driving-point impedances cancel, so the fb gate's load on out stays in the result.
* Load as in the IP: ADC 2 pF, the op-amp's Cc 4 pF (far end on a low-impedance folding
* node, so to ground), 0.1 pF of op-amp and comparator inputs. Input at mid-range, 0.8 V.
* Prints pm_deg, ugf_mhz, dc_gain_db (loop gain = open-loop gain, feedback factor 1) and
* idd_ua (cell's vdda current including the 5 uA that pdh_bias sinks from ib).

Vdd vdda 0 {vdd}
Iib ib 0 5u
Vin in 0 0.8
x1 vdda 0 in fb out ib pdh_buffer
Vi fb out dc 0 ac 1
Ii 0 out dc 0 ac 0
Cadc out 0 2p
Ccc out 0 4p
Cinp out 0 0.1p

.control
op
let idd_ua = -i(Vdd)*1e6
let vout_v = v(out)
print idd_ua vout_v
* run 1: voltage injection (fb = out + vi)
ac dec 20 0.1 1e9
set pv = $curplot
let vy = v(fb)
let iv = -i(Vi)
* run 2: current injection into out, vi = 0
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac dec 20 0.1 1e9
let vc = v(fb)
* forward gain a and the ratio zs/zl of the out side to the fb side, from both runs
let zr = {$pv}.iv*vc/({$pv}.vy*{$pv}.vy)
let a = 1/{$pv}.vy - 1 - zr
let t = a/(1+zr)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=ugf
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = tdb[0]
print pm_deg
print ugf_mhz
print dc_gain_db
.endc
.end
