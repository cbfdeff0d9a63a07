* inner: margin of the op-amp's local loop X, M5, M6, H, Cc, folding node, broken at Cc
* The whole analog part at trim code 64, TRACK at VIN = 0.8 V with a bench sink on H for M5's
* current (100 %, 10 %, 3 % and 1 % of 9.2 uA). The outer loop is closed at dc through a 1 TH
* inductor, so that the operating point is the tracking one, and held open above dc by a 1 TF
* capacitor to ground on the op-amp's (-) input.
* Cc sits inside the op-amp, between ports, with no net of its own to cut: the bench sets the
* cell's own Cc to 1 zF and puts the same kit MIM (38 x 38 um) outside, from H to ccb, with the
* injection between ccb and the folding node trim_r.
* Loop gain by double injection (Middlebrook), as in the buffer bench: a series voltage
* between ccb and trim_r, then a current into ccb; T = (Tv Ti - 1)/(Tv + Ti + 2) stays exact
* although the folding node is the low-impedance side of the break.
.include core_fixture.spice
.param vdd=3.3
.param isink_a=9.2u

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.8
rsrc vin_src vin 1k

* MODE LEVELS: TRACK
vcal cal 0 0
vcalb calb 0 {vdd}
vfrz frz 0 0
vfrzb frzb 0 {vdd}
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

xcore vdda vin vbl vout h swf_out inn ibias_pin cal calb frz frzb rst
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 core_fixture

* OUTER LOOP: CLOSED AT DC ONLY
lout swf_out inn 1T
cout inn 0 1T
isink h 0 {isink_a}

* INNER LOOP BREAK
xccext h ccb sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
vi xcore.xana.xcore.trim_r ccb dc 0 ac 1
ii 0 ccb dc 0 ac 0

* Each case re-reads the circuit (alterparam, then reset) and so sets the cell's Cc again.
.control
foreach current 9.2e-6 0.92e-6 0.276e-6 0.092e-6
  alterparam isink_a = $current
  reset
  alter @c.xcore.xana.xcore.xop.xcc.c1[capacitance] = 1e-21
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 40 1k 1g
  set voltage = $curplot
  let tv = -v(ccb)/v(xcore.xana.xcore.trim_r)
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 40 1k 1g
  let il = -i(vi)
  let ti = (1 - il)/il
  let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  echo "inner loop with $current A through M5"
  if vecmax(tdb) gt 0
    meas ac inner_ugf_hz when tdb=0
    meas ac inner_phase find tph at=inner_ugf_hz
    let inner_pm_deg = 180 + inner_phase
    print inner_pm_deg
  else
    echo "loop gain below 1 at every frequency: no crossover, no margin to print"
  end
end
.endc
.end
