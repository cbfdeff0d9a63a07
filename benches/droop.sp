* droop: the held value's drift over a 10 us hold, at 70 C (the row sets the temperature)
* Whole circuit on transistors: CAL, a 1.0 V pulse (H holds 1.3 V), 10 us of hold measured from
* 4.5 us after the peak (READY comes about 0.5 us after a 1.0 V peak and up to 3.7 us after a 15 mV
* one, and VOUT rises until VIN's tail is nearly back at the baseline, about 4 us after READY at
* 1.0 V); HOLD_RST; a 15 mV pulse (H holds 0.315 V) and its 10 us of hold; held_both checks that
* READY is high at the start of both windows. droop.dat holds VIN for the datasheet's curve.
* droop_uv_per_us is the one of the two with the larger magnitude, with its sign.
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tp=2u
.param tp1={tcal_end + 2u} tpk1={tp1 + tp} ta1={tpk1 + 4.5u} tb1={ta1 + 10u}
.param thold={tb1 + 0.5u} tp2={thold + 6u} tpk2={tp2 + tp} ta2={tpk2 + 4.5u} tb2={ta2 + 10u}
.param tstop={tb2 + 0.2u}

bsrc vin_src 0 v = 0.3 + (time > tp1 ? 1.0*pow((time-tp1)/tp, 4)*exp(4*(1-(time-tp1)/tp)) : 0)
+ + (time > tp2 ? 0.015*pow((time-tp2)/tp, 4)*exp(4*(1-(time-tp2)/tp)) : 0)
vhold hold_src 0 pwl(0 0 {thold} 0 {thold+2n} {vdd_dig} {thold+5u} {vdd_dig} {thold+5u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(xdut.h)

.meas tran va1 find v(vout) at={ta1}
.meas tran vb1 find v(vout) at={tb1}
.meas tran va2 find v(vout) at={ta2}
.meas tran vb2 find v(vout) at={tb2}
.meas tran ready1 find v(ready) at={ta1}
.meas tran ready2 find v(ready) at={ta2}
.meas tran droop_high_uv_per_us param='(vb1 - va1)*1e6/10'
.meas tran droop_low_uv_per_us param='(vb2 - va2)*1e6/10'
.meas tran droop_uv_per_us param='abs(droop_high_uv_per_us) > abs(droop_low_uv_per_us) ? droop_high_uv_per_us : droop_low_uv_per_us'
.meas tran held_both param='(ready1 > vdd_dig/2) && (ready2 > vdd_dig/2) ? 1 : 0'

.control
run
wrdata droop.dat v(vout) v(ready) v(vin)
quit
.endc
.end
