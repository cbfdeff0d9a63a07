* capture: the whole PDH from power-up: CAL, 5 us of baseline, one 0.5 V pulse, read, HOLD_RST
* Whole circuit: every analog block as transistors (leaf cells from xschem); the logic's RTL
* co-simulated behind kit buffers on VDDD (spice/pdh_cal_cosim.spice).
* Prints peak_error_mv (held peak minus input peak at the pin), sample_error_mv (the same against
* the shaper's own peak, before its 1 kOhm), ready_ok, the trim code and the review's
* diagnostics: H - VBL at CAL exit (R2), V(X) at TRACK entry (R3), the step on H in the 200 ns
* after the input's peak (R5), M5's current when the weak reset leg hands H over to the loop and the
* charge that the hand-over leaves on Ch by 200 ns after TRACK entry (D4), and the kick on VIN when
* the input freezes at READY.
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
* Timing (bench surroundings in top_fixture.spice): CLK 1 MHz; RST_N released at 20 us; CAL takes
* an entry clock and 8 decisions x K = 4 clocks, then the strong reset 2 clocks, the weak leg 2 and
* a dead clock, so TRACK begins 38 clocks after RST_N. Pulse: CR-RC^4, tp = 2 us, 0.5 V, starting
* at tpulse.
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tpulse={tcal_end + 5u} amp=0.5 tp=2u
.param tpeak={tpulse + tp} tread={tpeak + 1.5u} thold={tpeak + 7u} tstop={thold + 6u}
.param tsample={thold - 0.2u}

* ADC'S SAMPLING INPUT
* The ADC's 2 pF sits on VOUT only while it acquires: from tacq after READY for 0.5 us, through
* 500 Ohm, preset to VBL (from the ADC's own reference, the bench's 0.3 V) until then. It keeps
* its sample after the acquisition, and the held value is read there. since_ready counts the time
* since READY rose at 1 V a microsecond; the switches are conductances with 2 ns edges. READY can
* glitch for a nanosecond while VDDD ramps, before RST_N, so the count and the READY times start
* at CAL's end.
.param tacq=1u tacq_len=0.5u radc=500
bsince 0 since_ready i = 1u*(v(ready) > vdd_dig/2 && time > tcal_end ? 1 : 0)
csince since_ready 0 1p
rsince since_ready 0 1e15
bacq acq 0 v = min(max((v(since_ready) - tacq*1e6)/2m, 0), 1)*min(max((tacq*1e6 + tacq_len*1e6 - v(since_ready))/2m, 0), 1)
bpre pre 0 v = min(max((tacq*1e6 - v(since_ready))/2m, 0), 1)
bsample vout adc i = v(acq)*(v(vout) - v(adc))/radc
bpreset adc vbl_src i = v(pre)*(v(adc) - v(vbl_src))/radc
csample adc 0 2p

* the input pulse, before the shaper's 1 kOhm; HOLD_RST 7 us after the peak, for 5 us
bsrc vin_src 0 v = 0.3 + (time > tpulse ? {amp}*pow((time-tpulse)/tp, 4)*exp(4*(1-(time-tpulse)/tp)) : 0)
vhold hold_src 0 pwl(0 0 {thold} 0 {thold+2n} {vdd_dig} {thold+5u} {vdd_dig} {thold+5u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(cal_done) v(cal_err) v(xdut.h) v(xdut.xana.xcore.xop_x) v(vbl)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.cal) v(xdut.rst) v(xdut.wk)
+ v(xdut.frz) i(vdda) i(ibias) v(vin_src) v(adc) v(acq) @m.xdut.xana.xrst.xmwk.msky130_fd_pr__nfet_g5v0d10v5[id]

* the input peak, before READY: the input switch kicks the 1 kOhm source when it freezes the input
.meas tran vin_peak max v(vin) from={tpulse} to={tpeak + 0.1u}
* the shaper's own peak, before its 1 kOhm
.meas tran source_peak max v(vin_src) from={tpulse} to={tpeak + 0.1u}
* the ADC's sample, kept on its capacitor since the end of the acquisition
.meas tran held find v(adc) at={tsample}
.meas tran ready_base max v(ready) from={tcal_end} to={tpeak}
.meas tran ready_read find v(ready) at={tread}
.meas tran done_end find v(cal_done) at={tpulse}
.meas tran err_end find v(cal_err) at={tpulse}
.meas tran h_pk find v(xdut.h) at={tpeak}
.meas tran h_pk2 find v(xdut.h) at={tpeak + 200n}
.meas tran vout_base find v(vout) at={tpulse}
.meas tran b6 find v(trim6) at={tpulse}
.meas tran b5 find v(trim5) at={tpulse}
.meas tran b4 find v(trim4) at={tpulse}
.meas tran b3 find v(trim3) at={tpulse}
.meas tran b2 find v(trim2) at={tpulse}
.meas tran b1 find v(trim1) at={tpulse}
.meas tran b0 find v(trim0) at={tpulse}
* Events that a broken circuit may never show (may_fail in signoff/pdh.toml)
.meas tran t_ready when v(ready)={vdd_dig/2} rise=1 from={tcal_end}
.meas tran h_calx find v(xdut.h) when v(xdut.cal)={vdd_dig/2} fall=1
.meas tran vbl_calx find v(vbl) when v(xdut.cal)={vdd_dig/2} fall=1
.meas tran x_track find v(xdut.xana.xcore.xop_x) when v(xdut.frz)={vdd_dig/2} fall=1

* Power over one capture cycle, TRACK entry to the end: IBIAS is fed from VDDA, so VDDA's current
* holds it; VDDD (the logic) is excluded
.meas tran ivdda avg i(vdda) from={tcal_end} to={tstop}

* Figures
.meas tran peak_error_mv param='(held - vin_peak)*1000'
.meas tran sample_error_mv param='(held - source_peak)*1000'
.meas tran ready_ok param='(ready_base < vdd_dig/2) && (ready_read > vdd_dig/2) && (done_end > vdd_dig/2) && (err_end < vdd_dig/2) ? 1 : 0'
.meas tran trim_code param='64*(b6 > vdd_dig/2) + 32*(b5 > vdd_dig/2) + 16*(b4 > vdd_dig/2) + 8*(b3 > vdd_dig/2) + 4*(b2 > vdd_dig/2) + 2*(b1 > vdd_dig/2) + (b0 > vdd_dig/2)'
.meas tran baseline_mv param='(vout_base - 0.3)*1000'
.meas tran h_step_mv param='(h_pk2 - h_pk)*1000'
.meas tran h_minus_vbl_calx_mv param='(h_calx - vbl_calx)*1000'
.meas tran x_track_v param='x_track'
.meas tran ready_delay_ns param='(t_ready - tpeak)*1e9'
.meas tran power_uw param='-ivdda*vdd*1e6'

.csparam logic_level={vdd_dig/2}
.csparam cal_end={tcal_end}
.csparam acq_delay={tacq}

.control
* The fixture's static 2 pF on VOUT is removed: this bench switches the ADC's capacitor itself.
alter cadc capacitance = 0
run
wrdata capture.dat v(vin) v(vout) v(ready) v(xdut.h)

* HANDOVER AFTER CAL (D4): the weak leg opens, a dead clock follows, then FRZ falls and TRACK
* begins. The extracted core keeps no device names, so M5 is read through what is outside it.
* While the weak leg is on, M5's current leaves through the leg (the reset switch's MWK, outside the
* core) or charges Ch, so M5's current at the hand-over is the leg's mean current over the 500 ns
* before it opens plus Ch times the mean slope of H there. The window ends 10 ns early, before the
* up-shifter moves the leg's gate, and the means ride over the loop's ripple on H during the taper.
* The charge is Ch's nominal 10 pF times the step of H from its mean in that window to 200 ns after
* TRACK entry, so it covers the dead clock. The kit's NMOS reads a positive id when it conducts from
* H to VRST.
let ch_nominal = 10e-12
let leg_current = @m.xdut.xana.xrst.xmwk.msky130_fd_pr__nfet_g5v0d10v5[id]
let leg_open = 0
let track_entry = 0
meas tran leg_open when v(xdut.wk)=$&logic_level fall=1
meas tran track_entry when v(xdut.frz)=$&logic_level fall=1
let window_end = leg_open - 10n
let window_start = window_end - 500n
let handover_end = track_entry + 200n
meas tran leg_current_mean avg leg_current from=$&window_start to=$&window_end
meas tran h_window_start find v(xdut.h) at=$&window_start
meas tran h_window_end find v(xdut.h) at=$&window_end
meas tran h_window_mean avg v(xdut.h) from=$&window_start to=$&window_end
meas tran h_handover_end find v(xdut.h) at=$&handover_end
let m5_track_na = (leg_current_mean + ch_nominal*(h_window_end - h_window_start)/500n)*1e9
let m5_track_charge_fc = ch_nominal*(h_handover_end - h_window_mean)*1e15
print m5_track_na m5_track_charge_fc

* KICK ON VIN WHEN THE INPUT FREEZES AT READY, against the source's own voltage
let freeze = 0
meas tran freeze when v(ready)=$&logic_level rise=1 from=$&cal_end
if freeze gt 0
let freeze_end = freeze + 500n
let vin_error = v(vin) - v(vin_src)
meas tran kick_high max vin_error from=$&freeze to=$&freeze_end
meas tran kick_low min vin_error from=$&freeze to=$&freeze_end
let vin_kick_mv = kick_high*1000
if abs(kick_low) gt abs(kick_high)
let vin_kick_mv = kick_low*1000
end
print vin_kick_mv
end

* ADC ACQUISITION
* VOUT's settling against its own value just before the ADC's capacitor connects, which is what
* the ADC must sample: the time of the last excursion beyond 0.5 mV within the acquisition. An
* acquisition that ends outside 0.5 mV reads as the whole acquisition time.
let ready_at = 0
meas tran ready_at when v(ready)=$&logic_level rise=1 from=$&cal_end
if ready_at gt 0
let acq_start = ready_at + acq_delay
let acq_end = acq_start + 0.5u
let acq_before = acq_start - 10n
meas tran vout_before find v(vout) at=$&acq_before
meas tran vout_final find v(vout) at=$&acq_end
meas tran vout_lowest min v(vout) from=$&acq_start to=$&acq_end
let vout_error = abs(v(vout) - vout_before)
meas tran error_largest max vout_error from=$&acq_start to=$&acq_end
let settled_at = acq_start
if error_largest gt 0.5m
meas tran settled_at when vout_error=0.5m cross=last from=$&acq_start to=$&acq_end
end
let adc_settle_ns = (settled_at - acq_start)*1e9
if abs(vout_final - vout_before) gt 0.5m
let adc_settle_ns = (acq_end - acq_start)*1e9
end
let adc_dip_mv = (vout_lowest - vout_before)*1000
let adc_final_shift_mv = (vout_final - vout_before)*1000
print adc_settle_ns adc_dip_mv adc_final_shift_mv
end
* quit here: otherwise batch mode evaluates the measures a second time and the param ones fail
quit
.endc
.end
