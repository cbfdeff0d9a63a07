pdh supply: power over one capture cycle, IBIAS moved by ibias_extra
* The capture deck's cycle (CAL from power-up, 5 us of baseline, a 0.5 V pulse, HOLD_RST 7 us after
* its peak) with a second source in parallel with the fixture's IBIAS, so the rows can run IBIAS
* 5 % high or low. Power is VDDA's mean current from TRACK entry to the end, times VDDA; IBIAS is
* fed from VDDA, VDDD is excluded, as in the locked power row.
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8 ibias_extra=0
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tpulse={tcal_end + 5u} amp=0.5 tp=2u
.param tpeak={tpulse + tp} thold={tpeak + 7u} tstop={thold + 6u}

ibias_extra vdda ibias_pin pwl(0 0 {tvdda + 1n} 0 {tvdda + 1u} {ibias_extra})
bsrc vin_src 0 v = 0.3 + (time > tpulse ? amp*pow((time-tpulse)/tp, 4)*exp(4*(1-(time-tpulse)/tp)) : 0)
vhold hold_src 0 pwl(0 0 {thold} 0 {thold+2n} {vdd_dig} {thold+5u} {vdd_dig} {thold+5u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(ready) i(vdda) @ibias[current] @ibias_extra[current]

.meas tran ivdda avg i(vdda) from={tcal_end} to={tstop}
.meas tran ibias_avg avg @ibias[current] from={tcal_end} to={tstop}
.meas tran ibias_extra_avg avg @ibias_extra[current] from={tcal_end} to={tstop}
.meas tran ready_max max v(ready) from={tpeak} to={thold}
.meas tran power_uw param='-ivdda*vdd*1e6'
.meas tran ibias_ua param='(ibias_avg + ibias_extra_avg)*1e6'
.meas tran ready_seen param='ready_max > vdd_dig/2 ? 1 : 0'
.end
