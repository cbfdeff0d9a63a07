pdh buffer: loop gain of the unity follower, loop broken at the (-) input fb
* The follower is closed through Vi (out -> fb) at dc. Loop gain by double injection
* (Middlebrook): one .ac with the series voltage Vi between out and fb, one with the shunt
* current Ii into out. Tv = -v(out)/v(fb) from the first, Ti = -i(driver)/i(fb) from the
* second, T = (Tv Ti - 1)/(Tv + Ti + 2). This combination stays exact when a capacitance
* bridges the break, as the gate-drain overlap of the (-) input device does between fb
* and out; in the IP fb is out and that capacitance carries nothing.
* Load as in the IP, in both states of the ADC: the comparator input 0.2 pF and the op-amp
* input 0.1 pF always, and the ADC's 2 pF sampling capacitor only while it acquires. Input at
* mid-range, 0.8 V. Prints pm_min_load_deg and pm_full_load_deg, the worse of them as pm_deg,
* with ugf_mhz and dc_gain_db of each state, and idd_ua (cell's vdda current including the
* 2 uA that pdh_bias sinks from ib).

Vdd vdda 0 {vdd}
Iib ib 0 2u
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

* Run 1 of each state: voltage injection (fb = out + vi). Run 2: current injection into out
* with vi = 0; il is the current that goes on to fb.
* ADC DISCONNECTED
alter @Cadc[capacitance] = 1e-21
alter @Vi[acmag] = 1
alter @Ii[acmag] = 0
ac dec 20 0.1 1e9
set pv = $curplot
let tv = -v(out)/v(fb)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 0.1 1e9
let il = -i(Vi)
let ti = (1-il)/il
let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=ugf
let pm_min_load_deg = 180 + ph_ugf
let pm_min_load_ugf_mhz = ugf/1e6
let pm_min_load_dc_gain_db = tdb[0]
print pm_min_load_deg pm_min_load_ugf_mhz pm_min_load_dc_gain_db
set pm_min_load = $&pm_min_load_deg

* ADC CONNECTED
alter @Cadc[capacitance] = 2e-12
alter @Vi[acmag] = 1
alter @Ii[acmag] = 0
ac dec 20 0.1 1e9
set pv = $curplot
let tv = -v(out)/v(fb)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 0.1 1e9
let il = -i(Vi)
let ti = (1-il)/il
let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=ugf
let pm_full_load_deg = 180 + ph_ugf
let pm_full_load_ugf_mhz = ugf/1e6
let pm_full_load_dc_gain_db = tdb[0]
print pm_full_load_deg pm_full_load_ugf_mhz pm_full_load_dc_gain_db
set pm_full_load = $&pm_full_load_deg

* THE WORSE STATE
let pm_deg = $pm_min_load
if $pm_full_load < $pm_min_load
  let pm_deg = $pm_full_load
end
print pm_deg
.endc
.end
