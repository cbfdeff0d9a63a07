* model capture: the whole circuit on transistors with the pulse that the model takes
* CAL from power-up, baseline, one CR-RC^4 pulse and the read, as in the capture bench. The pulse's
* parameters (amp, tp, tpulse, tread, and the clock's tclk, trstn) are given ahead of this; the run
* ends at the read.
.param tcal_end={trstn + 46*tclk} tpeak={tpulse + tp} tstop={tread + 0.2u}

bsrc vin_src 0 v = 0.3 + (time > tpulse ? amp*pow((time-tpulse)/tp, 4)*exp(4*(1-(time-tpulse)/tp)) : 0)
vhold hold_src 0 0

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(cal_done) v(cal_err) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0)

.meas tran vin_peak max v(vin) from={tpulse} to={tpeak + 0.1u}
.meas tran held find v(vout) at={tread}
.meas tran vout_base find v(vout) at={tpulse}
.meas tran ready_base max v(ready) from={tcal_end} to={tpeak}
.meas tran ready_read find v(ready) at={tread}
.meas tran done_end find v(cal_done) at={tpulse}
.meas tran err_end find v(cal_err) at={tpulse}
.meas tran b6 find v(trim6) at={tpulse}
.meas tran b5 find v(trim5) at={tpulse}
.meas tran b4 find v(trim4) at={tpulse}
.meas tran b3 find v(trim3) at={tpulse}
.meas tran b2 find v(trim2) at={tpulse}
.meas tran b1 find v(trim1) at={tpulse}
.meas tran b0 find v(trim0) at={tpulse}
.meas tran t_ready when v(ready)={vdd_dig/2} rise=1
.meas tran peak_error_mv param='(held - vin_peak)*1000'
.meas tran baseline_mv param='(vout_base - 0.3)*1000'
.meas tran ready_ok param='(ready_base < vdd_dig/2) && (ready_read > vdd_dig/2) && (done_end > vdd_dig/2) && (err_end < vdd_dig/2) ? 1 : 0'
.meas tran trim_code param='64*(b6 > vdd_dig/2) + 32*(b5 > vdd_dig/2) + 16*(b4 > vdd_dig/2) + 8*(b3 > vdd_dig/2) + 4*(b2 > vdd_dig/2) + 2*(b1 > vdd_dig/2) + (b0 > vdd_dig/2)'
.meas tran ready_delay_ns param='(t_ready - tpeak)*1e9'
.end
