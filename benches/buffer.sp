pdh buffer: loop gain of the unity follower, loop broken at the (-) input fb
* The follower is closed through Vi (out -> fb) at dc. Loop gain by double injection
* (Middlebrook): one .ac with the series voltage Vi between out and fb, one with the shunt
* current Ii into out. Tv = -v(out)/v(fb) from the first, Ti = -i(driver)/i(fb) from the
* second, T = (Tv Ti - 1)/(Tv + Ti + 2). This combination stays exact when a capacitance
* bridges the break, as the gate-drain overlap of the (-) input device does between fb
* and out; in the IP fb is out and that capacitance carries nothing.
* Load in both states of the ADC: 0.2 pF for the comparator's input and 0.1 pF for the
* op-amp's always, and the ADC's 2 pF sampling capacitor through its 500 Ohm switch only
* while it acquires. The 0.2 pF is the comparator's earlier, smaller pair; its pair of 1600 um2
* loads VOUT with more (the capture's dip in run L puts about 1.9 pF on VOUT besides Cl), and
* more load raises this follower's margin, so the bench keeps the lighter, worse case. Input at 0.3, 0.8 and 1.3 V, the held range. Prints each state's worst
* margin, pm_min_load_deg and pm_full_load_deg, with the crossover and dc gain of that case,
* the worse of the two as pm_deg, and idd_ua (the cell's vdda current including the 2 uA that
* pdh_bias sinks from ib) at 0.8 V.

Vdd vdda 0 {vdd}
Iib ib 0 2u
Vin in 0 0.8
x1 vdda 0 in fb out ib pdh_buffer
Vi fb out dc 0 ac 1
Ii 0 out dc 0 ac 0
Radc out adc 500
Cadc adc 0 2p
Ccmp out 0 0.2p
Cinp out 0 0.1p

.control
op
let idd_ua = -i(Vdd)*1e6
let vout_v = v(out)
print idd_ua vout_v

* Run 1 of each case: voltage injection (fb = out + vi). Run 2: current injection into out
* with vi = 0; il is the current that goes on to fb.
set pm_min = 360
set pm_full = 360
foreach load 1e-21 2e-12
  alter @Cadc[capacitance] = $load
  foreach level 0.3 0.8 1.3
    alter Vin dc = $level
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
    let pm_case = 180 + ph_ugf
    let ugf_mhz = ugf/1e6
    let gain_db = tdb[0]
    echo "buffer case: input $level V, ADC capacitor $load F"
    print pm_case ugf_mhz gain_db
    if $load < 1e-12
      if pm_case < $pm_min
        set pm_min = $&pm_case
        set pm_min_ugf = $&ugf_mhz
        set pm_min_gain = $&gain_db
      end
    else
      if pm_case < $pm_full
        set pm_full = $&pm_case
        set pm_full_ugf = $&ugf_mhz
        set pm_full_gain = $&gain_db
      end
    end
  end
end
let pm_min_load_deg = $pm_min
let pm_min_load_ugf_mhz = $pm_min_ugf
let pm_min_load_dc_gain_db = $pm_min_gain
let pm_full_load_deg = $pm_full
let pm_full_load_ugf_mhz = $pm_full_ugf
let pm_full_load_dc_gain_db = $pm_full_gain
print pm_min_load_deg pm_min_load_ugf_mhz pm_min_load_dc_gain_db
print pm_full_load_deg pm_full_load_ugf_mhz pm_full_load_dc_gain_db

* THE WORSE STATE
let pm_deg = pm_min_load_deg
if pm_full_load_deg < pm_min_load_deg
  let pm_deg = pm_full_load_deg
end
print pm_deg
.endc
.end
