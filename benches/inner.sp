* inner: margin of the op-amp's local loop X, M5, M6, H, Cc, folding node, broken at Cc
* The op-amp's leaf cell with its surroundings in the core (bias, trim DAC at code 64, SWI, SWF,
* Ch) and on H (buffer, reset switch), TRACK at VIN = 0.8 V, and a bench sink on H for M5's
* current (100 %, 10 %, 3 % and 1 % of 9.2 uA). The outer loop is closed at dc through a 1 TH
* inductor, so that the operating point is the tracking one, and held open above dc by a 1 TF
* capacitor to ground on the op-amp's (-) input. The comparator's input is a capacitor on VOUT:
* the device itself couples VOUT into VIN's 1 kOhm source, an outer path that makes the broken
* local loop's gain negative below 100 kHz.
* Cc sits inside the op-amp, between ports, with no net of its own to cut: the bench sets the
* cell's own Cc to 1 zF and puts the same kit MIM outside, from H to ccb, with the injection
* between ccb and the folding node trim_r.
* Loop gain by double injection (Middlebrook), as in the buffer bench: a series voltage
* between ccb and trim_r, then a current into ccb; T = (Tv Ti - 1)/(Tv + Ti + 2) stays exact
* although the folding node is the low-impedance side of the break.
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
vpreset preset 0 0
vrst rst 0 0
vwk wk 0 0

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
vthalf thalf 0 0
vtbhalf tbhalf 0 {vdd}

* OP-AMP AND ITS SURROUNDINGS
xbias vdda 0 ibias_pin ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias
xswi vdda 0 vin inp vbl frzb frz pdh_inswitch
xswf vdda 0 vout swf_out vbl calb cal pdh_inswitch
xop vdda 0 inp inn h ib_op trim_l trim_r cal calb preset frzb sense x pdh_opamp
xdac vdda 0 ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf trim_l trim_r pdh_trimdac
xch h 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xbuf vdda 0 h vout vout ib_buf pdh_buffer
xrst h vrst rst wk 0 pdh_rstsw
xvrst vdda 0 vbl ib_vrst vrst pdh_vrst
cadc vout 0 2p
ccmp vout 0 0.2p

* Wiring of the drawn core's extraction, in place of the cell's own estimates (set to 1 zF
* below): totals to ground, except the part between H and trim_r, which lies beside Cc. The
* boost outputs ga and gb and M5's drain n56 are in the local loop too.
cwx x 0 41.5f
cwg xop.g5 0 19.3f
cwl trim_l 0 237.8f
cwr trim_r 0 159.8f
cwhr h ccb 126.0f
cwgb xop.gb 0 25.5f
cwga xop.ga 0 19.6f
cwn xop.n56 0 14.2f

* OUTER LOOP: CLOSED AT DC ONLY
lout swf_out inn 1T
cout inn 0 1T
isink h 0 {isink_a}

* INNER LOOP BREAK
xccext h ccb sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
vi trim_r ccb dc 0 ac 1
ii 0 ccb dc 0 ac 0

* Each case re-reads the circuit (alterparam, then reset) and so sets the cell's capacitors
* again. The margin is the phase of -T at the crossover, which folds it into (-180, 180]: an
* unwrapped phase would depend on the side of 180 deg on which the first point falls.
.control
foreach current 9.2e-6 0.92e-6 0.276e-6 0.092e-6
  alterparam isink_a = $current
  reset
  alter @c.xop.xcc.c1[capacitance] = 1e-21
  alter @c.xop.cwx[capacitance] = 1e-21
  alter @c.xop.cwf1[capacitance] = 1e-21
  alter @c.xop.cwf2[capacitance] = 1e-21
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 40 1k 1g
  set voltage = $curplot
  let tv = -v(ccb)/v(trim_r)
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 40 1k 1g
  let il = -i(vi)
  let ti = (1 - il)/il
  let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
  let tdb = db(t)
  let tre = real(t)
  let tim = imag(t)
  echo "inner loop with $current A through M5"
  if vecmax(tdb) gt 0
    meas ac inner_ugf_hz when tdb=0 fall=1
    meas ac inner_re find tre at=inner_ugf_hz
    meas ac inner_im find tim at=inner_ugf_hz
    let tx = inner_re + j(inner_im)
    let inner_pm_deg = 180/pi*ph(-tx)
    let inner_ugf_mhz = inner_ugf_hz/1e6
    print inner_pm_deg inner_ugf_mhz
  else
    echo "loop gain below 1 at every frequency: no crossover, no margin to print"
  end
end

* CGD OF M5 AND M6 AT FULL CURRENT (R5)
* The overlap capacitances carry X's swing onto H when the loop opens at the peak; the intrinsic
* part is near zero in saturation and with M5 off. The step itself is in the capture bench.
alterparam isink_a = 9.2e-6
reset
op
let cgd_m5_ff = @m.xop.xm5.msky130_fd_pr__pfet_g5v0d10v5[cgdo]*1e15
let cgd_m6_ff = @m.xop.xm6.msky130_fd_pr__pfet_g5v0d10v5[cgdo]*1e15
print cgd_m5_ff cgd_m6_ff
.endc
.end
