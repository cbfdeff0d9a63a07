pdh buffer: loop gain of the unity follower, loop broken at the (-) input fb
* The follower is closed through Vi (out -> fb) at dc. Loop gain by double injection
* (Middlebrook): one .ac with the series voltage Vi between out and fb, one with the shunt
* current Ii into out. Tv = -v(out)/v(fb) from the first, Ti = -i(driver)/i(fb) from the
* second, T = (Tv Ti - 1)/(Tv + Ti + 2). This combination stays exact when a capacitance
* bridges the break, as the gate-drain overlap of the (-) input device does between fb
* and out; in the IP fb is out and that capacitance carries nothing.
* Load as in the IP: ADC sampling capacitor 2 pF, comparator input 0.2 pF, op-amp input
* 0.1 pF (the compensation capacitor no longer hangs on out). Input at mid-range, 0.8 V.
* Prints pm_deg, ugf_mhz, dc_gain_db (loop gain = open-loop gain, feedback factor 1) and
* idd_ua (cell's vdda current including the 5 uA that pdh_bias sinks from ib).

Vdd vdda 0 {vdd}
Iib ib 0 5u
Vin in 0 0.8
x1 vdda 0 in fb out ib pdh_buffer
Vi fb out dc 0 ac 1
Ii 0 out dc 0 ac 0
Cadc out 0 2p
Ccmp out 0 0.2p
Cinp out 0 0.1p

.control
op
let idd_ua = -i(Vdd)*1e6
let vout_v = v(out)
print idd_ua vout_v
* run 1: voltage injection (fb = out + vi)
ac dec 20 0.1 1e9
set pv = $curplot
let tv = -v(out)/v(fb)
* run 2: current injection into out, vi = 0; il is the current that goes on to fb
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac dec 20 0.1 1e9
let il = -i(Vi)
let ti = (1-il)/il
let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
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
