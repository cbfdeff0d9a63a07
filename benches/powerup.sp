* powerup: the whole PDH powered up in either order (R7); no row, run by hand at ss_cold and ff_hot
* vdda_first = 0: VDDD rises at 0 and RST_N is released at 3 us, VDDA and IBIAS come 100 us
* later. The search reads a dead comparator, so CAL must end in CAL_ERR with CAL_DONE low.
* vdda_first = 1: VDDA and IBIAS rise at 0, VDDD 100 us later and RST_N 3 us after it. The
* up-shifters start undefined; CAL must then end with CAL_DONE and the IP capture a 0.5 V pulse.
* Figures: cal_done_end, cal_err_end, powerup_ok (1 = the outcome above), and for a captured pulse
* peak_error_mv, read 1 us after READY.
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param vdda_first=0 tlate=100u
.param tvdda={tlate*(1 - vdda_first)} tvddd={tlate*vdda_first}
.param tclk=1u trstn={tvddd + 3u} tcal_end={trstn + 38*tclk}
.param tpulse={max(tcal_end, tvdda + 2u) + 5u} amp=0.5 tp=2u
.param tpeak={tpulse + tp} tstop={tpeak + 6u}
.csparam pulse_start={tpulse} peak_window_end={tpeak + 0.1u} end_time={tstop - 20n}
.csparam order={vdda_first} logic_level={vdd_dig/2}

bsrc vin_src 0 v = 0.3 + (time > tpulse ? amp*pow((time-tpulse)/tp, 4)*exp(4*(1-(time-tpulse)/tp)) : 0)
vhold hold_src 0 0

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(cal_done) v(cal_err) v(xdut.h)

.control
run
meas tran done_level find v(cal_done) at=$&end_time
meas tran err_level find v(cal_err) at=$&end_time
let cal_done_end = done_level gt logic_level
let cal_err_end = err_level gt logic_level
print cal_done_end cal_err_end

* THE PULSE, READ 1 US AFTER READY
let ready_at = 0
let captured = 0
meas tran ready_at when v(ready)=$&logic_level rise=1 td=$&pulse_start
if ready_at gt 0
let read = ready_at + 1u
meas tran held find v(vout) at=$&read
meas tran peak max v(vin) from=$&pulse_start to=$&peak_window_end
let peak_error_mv = (held - peak)*1000
print peak_error_mv
let captured = abs(peak_error_mv) lt 1
end

if order gt 0.5
let powerup_ok = cal_done_end and not cal_err_end and captured
else
let powerup_ok = cal_err_end and not cal_done_end
end
print powerup_ok
quit
.endc
.end
