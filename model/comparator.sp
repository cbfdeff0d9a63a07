* model comparator: pdh_comp with its bias, VOUT's side (inn) at 0.8 V, loaded by its down-shifter.
* The threshold is inn - inp where the output crosses half VDDA in a dc sweep; the delay is from
* the input's crossing of that threshold, falling at 0.1 V/us, to the down-shifter's output.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_dig}
ibias vdda ibias_pin 5u
xbias vdda 0 ibias_pin ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias
vop vdda ib_op 1.2
vdac vdda ib_dac 1.2
vbuf vdda ib_buf 1.2
vvr vdda ib_vrst 1.2
vinn inn 0 0.8
vinp inp 0 pwl(0 0.82 0.2u 0.82 0.6u 0.78)
xcmp vdda 0 inp inn ready_a ib_cmp pdh_comp
xld vddd 0 ready_a ready_n pdh_lsdn
cld ready_n 0 5f

.control
dc vinp 0.78 0.82 20u
let half_vdda = v(vdda)[0]/2
meas dc trip_v when v(ready_a)=half_vdda
let threshold_mv = 1000*(0.8 - trip_v)
print threshold_mv
let level = trip_v
set levelset = $&level

tran 1n 3u
let half_vddd = v(vddd)[0]/2
meas tran t_in when v(inp)=$levelset fall=1
meas tran t_out when v(ready_n)=half_vddd fall=1
let delay_ns = (t_out - t_in)*1e9
print delay_ns
.endc
.end
