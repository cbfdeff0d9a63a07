pdh comparator: READY comparator's threshold, and its delay on a 15 mV pulse's tail at a 12 mV threshold
* pdh_comp on its bias pin from pdh_bias, loaded by its down-shifter as in the IP. VOUT's side
* (inn) stands at the held peak of a 15 mV pulse, VBL + 15 mV; VIN's side comes through the
* shaper's 1 kOhm.
* The threshold is VOUT - VIN where the output crosses half of VDDA, from a dc sweep of VIN;
* above_low_mv and below_high_mv are its distances from the 2 and 12 mV bounds.
* The delay case raises the threshold to thr_high, 12 mV unless set, the upper end that the
* comparator's mismatch rows hold at 4.5 sigma: a series source on inn of (threshold - thr_high)
* lowers the level that VIN must reach. The pulse is the CR-RC^4 shape of 15 mV, tp = 2 us; ready_delay_us runs from its peak to
* the output's rise.
.param vdd=3.3 vdd_dig=1.8
.param vbl=0.3 amp=15m tp=2u tpulse=1u tpeak={tpulse + tp} tstop={tpeak + 9u}
.param thr_shift=0 thr_high=12m

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_dig}
ibias vdda ibias_pin 5u
xbias vdda 0 ibias_pin ib_op ib_dac ib_buf ib_cmp ib_vrst pdh_bias
* the other bias pins into diodes of their own blocks' size, as in the IP
vop ib_op 0 1.3
vdac ib_dac 0 1.3
vbuf ib_buf 0 1.3
vvrst ib_vrst 0 1.3

* held value and the input through 1 kOhm
vhold hold 0 {vbl + amp}
vshift inn hold {thr_shift}
vsrc vin_src 0 dc {vbl + amp} pwl(0 {vbl} {tpulse} {vbl})
bpulse vin_src2 vin_src v = time > tpulse ? amp*pow((time-tpulse)/tp, 4)*exp(4*(1-(time-tpulse)/tp)) : 0
rsrc vin_src2 vin 1k
xcmp vdda 0 vin inn ready_a ib_cmp pdh_comp
xsdn vddd 0 ready_a ready_n pdh_lsdn
cl ready_n 0 5f

.csparam half={vdd/2} held={vbl + amp} tpk={tpeak} thr_high={thr_high}

.control
* THRESHOLD
dc vsrc 0.28 0.32 0.02m
let vin_dc = v(vin)
meas dc vin_trip find vin_dc when v(ready_a)=$&half cross=1
let threshold_mv = (held - vin_trip)*1000
let above_low_mv = threshold_mv - 2
let below_high_mv = 12 - threshold_mv
print threshold_mv above_low_mv below_high_mv

* READY DELAY AT THE RAISED THRESHOLD
let shift = threshold_mv/1000 - thr_high
alter vshift dc = shift
tran 5n 12u 0 20n
meas tran t_ready when v(ready_a)=$&half rise=1
let ready_delay_us = (t_ready - tpk)*1e6
print ready_delay_us
.endc
.end
