* trimdac: each bit's current and the half unit's against their count of units, nominal devices
.param vdd=3.3
vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
xbias vdda 0 ibias_pin ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias

* the other blocks' bias outputs into diodes near their own levels
vop vdda ib_op 1.2
vbuf vdda ib_buf 1.2
vcmp vdda ib_cmp 1.2
vvr vdda ib_vrst 1.2

* the folding nodes held near their level in the op-amp
vol out_l 0 0.8
vor out_r 0 0.8

* bit k high, the others low: tN steers bit N to out_r
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtb6 tb6 0 {vdd}
vtb5 tb5 0 {vdd}
vtb4 tb4 0 {vdd}
vtb3 tb3 0 {vdd}
vtb2 tb2 0 {vdd}
vtb1 tb1 0 {vdd}
vtb0 tb0 0 {vdd}
vth thalf 0 0
vtbh tbhalf 0 {vdd}

xdac vdda 0 ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf out_l out_r
+ pdh_trimdac

.control
* code 0: every unit on out_l, bits and both half units, 128 units
op
let vddv = v(vdda)
set vddset = $&vddv
let unit = i(vol)/128
set unitset = $&unit
let worst = 0
set worstset = 0
foreach k 0 1 2 3 4 5 6
  alter vt$k dc = $vddset
  alter vtb$k dc = 0
  op
  let n = 2^$k
  let err = 100*(i(vor)/($unitset*n) - 1)
  let aerr = abs(err)
  echo bit $k err_pct $&err
  let worst = $worstset
  if aerr > worst
    set worstset = $&aerr
  end
  alter vt$k dc = 0
  alter vtb$k dc = $vddset
end

* the steered half unit alone on out_r, against half a unit and in steps of two units
alter vth dc = $vddset
alter vtbh dc = 0
op
let half_err_pct = 100*(i(vor)/($unitset*0.5) - 1)
let half_err_lsb = (i(vor) - $unitset*0.5)/($unitset*2)
let unit_na = $unitset*1e9
let dac_bit_err_pct = $worstset
print unit_na half_err_pct half_err_lsb dac_bit_err_pct
.endc
.end
