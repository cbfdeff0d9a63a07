* hold_noise: noise of the held value, the tracking loop's noise sampled at its opening and VOUT's noise in HOLD
* The held value carries two independent parts, so they add as a root sum of squares:
*   total_noise_uv = sqrt(tracking_uv^2 + hold_noise_uv^2)
* tracking_uv repeats the noise row's own run (TRACK at VIN = 0.8 V with M5 at the maximum
* charging current, input-referred over 1 kHz to 1 MHz, with the kT/C of Ch), which the loop
* leaves on Ch as it opens. hold_noise_uv is the noise that the ADC samples afterwards: VOUT in
* HOLD through the ADC's 500 Ohm switch onto its 2 pF, from 1 kHz to 1 GHz, past the buffer's
* crossover and the switch's 160 MHz pole. It is taken at trim codes 62, 64 and 66, which put X
* at either rail or in between in HOLD, and at eleven points across X's linear range, and the
* worst case gives the figure.
.include core_fixture.spice
.param vdd=3.3
vdda vdda 0 {vdd}

* TRACKING COPY, AS THE NOISE ROW'S BENCH
ibias_t vdda ibias_t 5u
vbl_t vbl_src_t 0 0.3
rbl_t vbl_src_t vbl_t 50
vin_t vin_src_t 0 0.8 ac 1
rsrc_t vin_src_t vin_t 1k
vcal_t cal_t 0 0
vcalb_t calb_t 0 {vdd}
vfrz_t frz_t 0 0
vfrzb_t frzb_t 0 {vdd}
vrst_t rst_t 0 0
vtt6 tt6 0 {vdd}
vtbt6 tbt6 0 0
vtt5 tt5 0 0
vtbt5 tbt5 0 {vdd}
vtt4 tt4 0 0
vtbt4 tbt4 0 {vdd}
vtt3 tt3 0 0
vtbt3 tbt3 0 {vdd}
vtt2 tt2 0 0
vtbt2 tbt2 0 {vdd}
vtt1 tt1 0 0
vtbt1 tbt1 0 {vdd}
vtt0 tt0 0 0
vtbt0 tbt0 0 {vdd}
xtrack vdda vin_t vbl_t vout_t h_t swf_t inn_t ibias_t cal_t calb_t frz_t frzb_t rst_t
+ tt6 tt5 tt4 tt3 tt2 tt1 tt0 tbt6 tbt5 tbt4 tbt3 tbt2 tbt1 tbt0 core_fixture
vclose_t swf_t inn_t 0
isink_t h_t 0 9.2u

* HOLD COPY
* Mode levels as the logic sets them in HOLD: cal and frz high, so both op-amp inputs sit on VBL
* and M5 is clamped; no reset leg. The ADC's switch is closed, its resistor noiseless, because the
* kT/C that the ADC samples belongs to the ADC. vresidual, between SWF and the op-amp's (-) input,
* stands for a die's residual offset after trim: a few tens of uV move X through its linear range
* in HOLD, where the op-amp's noise reaches H through Cc at full gain, and no trim code lands
* there on the typical die.
ibias_h vdda ibias_h 5u
vbl_h vbl_src_h 0 0.3
rbl_h vbl_src_h vbl_h 50
vin_h vin_src_h 0 0.3 ac 1
rsrc_h vin_src_h vin_h 1k
vcal_h cal_h 0 {vdd}
vcalb_h calb_h 0 0
vfrz_h frz_h 0 {vdd}
vfrzb_h frzb_h 0 0
vrst_h rst_h 0 0
vth6 th6 0 {vdd}
vtbh6 tbh6 0 0
vth5 th5 0 0
vtbh5 tbh5 0 {vdd}
vth4 th4 0 0
vtbh4 tbh4 0 {vdd}
vth3 th3 0 0
vtbh3 tbh3 0 {vdd}
vth2 th2 0 0
vtbh2 tbh2 0 {vdd}
vth1 th1 0 0
vtbh1 tbh1 0 {vdd}
vth0 th0 0 0
vtbh0 tbh0 0 {vdd}
xhold vdda 0 vin_h vbl_h vout_h fb_h inn_h h_h ibias_h th6 th5 th4 th3 th2 th1 th0
+ tbh6 tbh5 tbh4 tbh3 tbh2 tbh1 tbh0 0 vdda cal_h calb_h 0 frz_h frzb_h rst_h 0 sense_h ready_h
+ pdh_analog
vresidual inn_h fb_h 0
radc vout_h adc_h 500 noisy=0
cadc adc_h 0 2p

* H floats in HOLD. A noiseless 1 GOhm sets its dc level at mid-range, 0.8 V; its pole with Ch
* lies near 12 Hz, far below the band.
vlevel level_h 0 0.8
rlevel level_h h_h 1g noisy=0

* the simulation's temperature as a voltage, for kT/C
btemp tnode 0 v = temper
rtemp tnode 0 1meg

.control
op
let tempc = v(tnode)
set tc = $&tempc
let supply = v(vdda)
set vsupply = $&supply

* TRACKING
noise v(vout_t) vin_t dec 20 1k 1meg 1
setplot noise2
let ktc_uv = sqrt(1.380649e-23*(273.15 + $tc)/10e-12)*1e6
let loop_uv = inoise_total*1e6
let tracking_uv = sqrt(loop_uv^2 + ktc_uv^2)
print loop_uv ktc_uv tracking_uv
set tracking = $&tracking_uv

* HOLD, CODES 62, 64 AND 66
set hold_worst = 0
set worst_case = 0
foreach code 62 64 66
  let bits = $code
  foreach k 0 1 2 3 4 5 6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let high = bit*$vsupply
    let low = (1 - bit)*$vsupply
    alter vth$k dc = $&high
    alter vtbh$k dc = $&low
  end
  op
  let x_level = v(xhold.xcore.xop_x)
  let h_level = v(h_h)
  let vout_level = v(vout_h)
  set x_hold = $&x_level
  set h_hold = $&h_level
  set vout_hold = $&vout_level
  noise v(adc_h) vin_h dec 20 1k 1g 1
  echo "hold noise case: trim code $code in plot $curplot"
  let x_hold_v = $x_hold
  let h_hold_v = $h_hold
  let vout_hold_v = $vout_hold
  let hold_case_uv = onoise_total*1e6
  print x_hold_v h_hold_v vout_hold_v hold_case_uv
  if hold_case_uv > $hold_worst
    set hold_worst = $&hold_case_uv
    set worst_case = $code
  end
end

* HOLD, X ACROSS ITS LINEAR RANGE
* Code 64 and a residual offset swept from where X is a tenth of its span above its low end to a
* tenth below its high end, at eleven points. The case number of such a point is 100 plus its
* index. Vectors do not outlive their plot, so the sweep's bounds travel as variables.
alter vth6 dc = $vsupply
alter vtbh6 dc = 0
foreach k 0 1 2 3 4 5
  alter vth$k dc = 0
  alter vtbh$k dc = $vsupply
end
dc vresidual -0.3m 0.3m 1u
let x_sweep = v(xhold.xcore.xop_x)
let x_first = x_sweep[0]
let x_last = x_sweep[length(x_sweep) - 1]
let x_from = x_first + 0.1*(x_last - x_first)
let x_to = x_last - 0.1*(x_last - x_first)
meas dc residual_from when v(xhold.xcore.xop_x)=$&x_from cross=1
meas dc residual_to when v(xhold.xcore.xop_x)=$&x_to cross=1
let residual_step = (residual_to - residual_from)/10
set sweep_start = $&residual_from
set sweep_step = $&residual_step
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let residual = $sweep_start + $k*$sweep_step
  alter vresidual dc = $&residual
  let residual_uv = residual*1e6
  set residual_text = $&residual_uv
  op
  let x_level = v(xhold.xcore.xop_x)
  set x_hold = $&x_level
  noise v(adc_h) vin_h dec 20 1k 1g 1
  echo "hold noise case: residual offset $residual_text uV in plot $curplot"
  let x_hold_v = $x_hold
  let hold_case_uv = onoise_total*1e6
  print x_hold_v hold_case_uv
  if hold_case_uv > $hold_worst
    set hold_worst = $&hold_case_uv
    let case_number = 100 + $k
    set worst_case = $&case_number
  end
end

let hold_noise_uv = $hold_worst
let hold_worst_case = $worst_case
let total_noise_uv = sqrt($tracking^2 + hold_noise_uv^2)
print hold_noise_uv hold_worst_case total_noise_uv
.endc
.end
