* linearity: held peak against input peak over eight amplitudes, after calibration
* Whole circuit on transistors: CAL, then CR-RC^4 pulses (tp = 2 us) of 1000, 15, 600, 50, 800, 150,
* 450 and 300 mV, not in rising order (R6); each held value is read 1 us after its own READY, as the
* ADC reads it, HOLD_RST comes 5 us after the peak for the datasheet's minimum of 5 us, and the next
* pulse starts 1 us after it falls, when TRACK has begun.
* The deck prints each input peak (pk1..pk8, up to 0.1 us after the peak, before READY freezes the
* input and its switch kicks the source) and held value (hd1..hd8); the post script benches/inl.py
* fits the endpoints and prints inl_mv, and max_error_mv, the largest |held - input peak| of the
* eight (a gain error that the endpoint fit removes shows there).
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tp=2u tcyc=13u t0={tcal_end + 2u}
.param tstop={t0 + 8*tcyc}
.csparam first_start={t0} rise_time={tp} cycle={tcyc} hold_delay=5u ready_level={vdd_dig/2}

bsrc vin_src 0 v = 0.3
+ + (time > (t0+0*tcyc) ? 1.0*pow((time-(t0+0*tcyc))/tp, 4)*exp(4*(1-(time-(t0+0*tcyc))/tp)) : 0)
+ + (time > (t0+1*tcyc) ? 0.015*pow((time-(t0+1*tcyc))/tp, 4)*exp(4*(1-(time-(t0+1*tcyc))/tp)) : 0)
+ + (time > (t0+2*tcyc) ? 0.6*pow((time-(t0+2*tcyc))/tp, 4)*exp(4*(1-(time-(t0+2*tcyc))/tp)) : 0)
+ + (time > (t0+3*tcyc) ? 0.05*pow((time-(t0+3*tcyc))/tp, 4)*exp(4*(1-(time-(t0+3*tcyc))/tp)) : 0)
+ + (time > (t0+4*tcyc) ? 0.8*pow((time-(t0+4*tcyc))/tp, 4)*exp(4*(1-(time-(t0+4*tcyc))/tp)) : 0)
+ + (time > (t0+5*tcyc) ? 0.15*pow((time-(t0+5*tcyc))/tp, 4)*exp(4*(1-(time-(t0+5*tcyc))/tp)) : 0)
+ + (time > (t0+6*tcyc) ? 0.45*pow((time-(t0+6*tcyc))/tp, 4)*exp(4*(1-(time-(t0+6*tcyc))/tp)) : 0)
+ + (time > (t0+7*tcyc) ? 0.3*pow((time-(t0+7*tcyc))/tp, 4)*exp(4*(1-(time-(t0+7*tcyc))/tp)) : 0)
vhold hold_src 0 pwl(0 0
+ {t0+0*tcyc+tp+5u} 0 {t0+0*tcyc+tp+5u+2n} {vdd_dig} {t0+0*tcyc+tp+10u} {vdd_dig} {t0+0*tcyc+tp+10u+2n} 0
+ {t0+1*tcyc+tp+5u} 0 {t0+1*tcyc+tp+5u+2n} {vdd_dig} {t0+1*tcyc+tp+10u} {vdd_dig} {t0+1*tcyc+tp+10u+2n} 0
+ {t0+2*tcyc+tp+5u} 0 {t0+2*tcyc+tp+5u+2n} {vdd_dig} {t0+2*tcyc+tp+10u} {vdd_dig} {t0+2*tcyc+tp+10u+2n} 0
+ {t0+3*tcyc+tp+5u} 0 {t0+3*tcyc+tp+5u+2n} {vdd_dig} {t0+3*tcyc+tp+10u} {vdd_dig} {t0+3*tcyc+tp+10u+2n} 0
+ {t0+4*tcyc+tp+5u} 0 {t0+4*tcyc+tp+5u+2n} {vdd_dig} {t0+4*tcyc+tp+10u} {vdd_dig} {t0+4*tcyc+tp+10u+2n} 0
+ {t0+5*tcyc+tp+5u} 0 {t0+5*tcyc+tp+5u+2n} {vdd_dig} {t0+5*tcyc+tp+10u} {vdd_dig} {t0+5*tcyc+tp+10u+2n} 0
+ {t0+6*tcyc+tp+5u} 0 {t0+6*tcyc+tp+5u+2n} {vdd_dig} {t0+6*tcyc+tp+10u} {vdd_dig} {t0+6*tcyc+tp+10u+2n} 0
+ {t0+7*tcyc+tp+5u} 0 {t0+7*tcyc+tp+5u+2n} {vdd_dig} {t0+7*tcyc+tp+10u} {vdd_dig} {t0+7*tcyc+tp+10u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready)

.meas tran pk1 max v(vin) from={t0+0*tcyc} to={t0+0*tcyc+tp+0.1u}
.meas tran pk2 max v(vin) from={t0+1*tcyc} to={t0+1*tcyc+tp+0.1u}
.meas tran pk3 max v(vin) from={t0+2*tcyc} to={t0+2*tcyc+tp+0.1u}
.meas tran pk4 max v(vin) from={t0+3*tcyc} to={t0+3*tcyc+tp+0.1u}
.meas tran pk5 max v(vin) from={t0+4*tcyc} to={t0+4*tcyc+tp+0.1u}
.meas tran pk6 max v(vin) from={t0+5*tcyc} to={t0+5*tcyc+tp+0.1u}
.meas tran pk7 max v(vin) from={t0+6*tcyc} to={t0+6*tcyc+tp+0.1u}
.meas tran pk8 max v(vin) from={t0+7*tcyc} to={t0+7*tcyc+tp+0.1u}
.control
run

* READS, EACH 1 US AFTER ITS OWN READY: the first rise after the pulse starts, which also catches
* a READY that comes before the peak. A pulse whose READY does not come before its HOLD_RST is read
* at that instant, and ready_in_time drops to 0.
let delay_max = 0
let margin_min = 1
let ready_in_time = 1
foreach k 1 2 3 4 5 6 7 8
let start = first_start + ($k - 1)*cycle
let peak = start + rise_time
let close = peak + hold_delay
let ready$k = 0
meas tran ready$k when v(ready)=$&ready_level rise=1 td=$&start
let read = ready$k + 1u
if ready$k eq 0 or read gt close
let read = close
let ready_in_time = 0
end
meas tran hd$k find v(vout) at=$&read
if ready$k - peak gt delay_max
let delay_max = ready$k - peak
end
if peak + hold_delay - read lt margin_min
let margin_min = peak + hold_delay - read
end
end
let ready_delay_max_us = delay_max*1e6
let read_margin_us = margin_min*1e6
print ready_delay_max_us read_margin_us ready_in_time
quit
.endc
.end
