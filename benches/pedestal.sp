* pedestal: held output minus input with the input at baseline, after calibration, under mismatch
.include pdh_cal_check.spice
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
* CAL_DONE rises at the clock edge tdone. The logic then holds the found code c for tsettle, steps
* to c + 1 and c - 1 for tstep each, and takes code 64 through tclear of HOLD_RST for tsettle more;
* the three lengths must match the parameters of benches/pdh_cal_check.sv. Each value is read
* 50 ns before the next step. tsettle is 60 us because the catch-up from VRST leaves VOUT up to
* 1.1 mV high on the drawn core, which only the keep-alive sink takes back, at 25 to 35 uV/us.
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tdone={trstn + 37.5*tclk}
.param tsettle={60*tclk} tstep={32*tclk} tclear={1*tclk}
.param tread0={tdone + tsettle - 50n} tread1={tread0 + tstep} tread2={tread1 + tstep}
.param tread3={tread2 + tclear + tsettle} tstop={tread3 + 0.1u}
* the rounding decision, the eighth of CAL, ends 5 clocks before tdone (2 of strong reset, 2 of weak
* leg and the dead clock, whatever K is): the code before rounding is read half a clock earlier,
* with the half unit steered
.param tsearch={tdone - 5.5*tclk}

* no pulse: the input sits at the baseline; HOLD_RST stays low
vin_src vin_src 0 0.3
vhold hold_src 0 0

* trim code as a number, for the reads
bcode code 0 v = 64*u(v(trim6) - vdd_dig/2) + 32*u(v(trim5) - vdd_dig/2) + 16*u(v(trim4) - vdd_dig/2)
+ + 8*u(v(trim3) - vdd_dig/2) + 4*u(v(trim2) - vdd_dig/2) + 2*u(v(trim1) - vdd_dig/2) + u(v(trim0) - vdd_dig/2)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(xdut.h) v(code) v(cal_done) v(xdut.rst) v(xdut.trim_half)

* READ AT THE FOUND CODE
.meas tran t_done when v(cal_done)={vdd_dig/2} rise=1
.meas tran vo find v(vout) at={tread0}
.meas tran vo_before find v(vout) at={tread0 - 1u}
.meas tran vi find v(vin) at={tread0}
.meas tran hh find v(xdut.h) at={tread0}
.meas tran ready_base max v(ready) from={tcal_end} to={tread0}
.meas tran done_end find v(cal_done) at={tread0}
.meas tran code0 find v(code) at={tread0}

* ROUNDING STEP
.meas tran code_search find v(code) at={tsearch}
.meas tran half_search find v(xdut.trim_half) at={tsearch}
.meas tran half_after max v(xdut.trim_half) from={tcal_end} to={tread3}

* STATIC CHECK ON THE SAME DIE: c + 1, c - 1, then code 64 (untrimmed)
.meas tran vo_up find v(vout) at={tread1}
.meas tran vo_up_before find v(vout) at={tread1 - 1u}
.meas tran code1 find v(code) at={tread1}
.meas tran vo_down find v(vout) at={tread2}
.meas tran vo_down_before find v(vout) at={tread2 - 1u}
.meas tran code2 find v(code) at={tread2}
.meas tran vo64 find v(vout) at={tread3}
.meas tran vo64_before find v(vout) at={tread3 - 1u}
.meas tran code3 find v(code) at={tread3}

* FIGURES
.meas tran pedestal_mv param='(vo - vi)*1000'
.meas tran slope_uv_per_us param='(vo - vo_before)*1e6/1'
.meas tran untrimmed_mv param='(vo64 - vi)*1000'
.meas tran untrimmed_slope_uv_per_us param='(vo64 - vo64_before)*1e6/1'
.meas tran down_slope_uv_per_us param='(vo_down - vo_down_before)*1e6/1'
.meas tran up_slope_uv_per_us param='(vo_up - vo_up_before)*1e6/1'
.meas tran pedestal_down_mv param='(vo_down - vi)*1000'
.meas tran pedestal_up_mv param='(vo_up - vi)*1000'
.meas tran buffer_offset_mv param='(vo - hh)*1000'
.meas tran trim_code param='floor(code0 + 0.5)'
.meas tran t_done_us param='t_done*1e6'
.meas tran search_code param='floor(code_search + 0.5)'
.meas tran rounded_up param='floor(code0 + 0.5) - floor(code_search + 0.5)'
.meas tran half_seen param='half_search > vdd_dig/2 ? 1 : 0'
.meas tran ready_quiet param='(ready_base < vdd_dig/2) && (done_end > vdd_dig/2) ? 1 : 0'
* 0 when the found code has the smallest pedestal of c - 1, c and c + 1, -1 or +1 when a
* neighbour is smaller; 9 when the codes at the reads are not c, c + 1, c - 1 and 64, or the half
* unit is still steered after CAL
.meas tran codes_seen param='(abs(code1 - min(code0 + 1, 127)) < 0.5) && (abs(code2 - max(code0 - 1, 0)) < 0.5) && (abs(code3 - 64) < 0.5) && (half_after < vdd_dig/2) ? 1 : 0'
.meas tran code_error param='codes_seen < 0.5 ? 9 : (abs(vo_down - vi) < abs(vo - vi)) && (abs(vo_down - vi) <= abs(vo_up - vi)) ? -1 : (abs(vo_up - vi) < abs(vo - vi)) ? 1 : 0'

.control
run
wrdata pedestal.dat v(vout) v(vin) v(code)
quit
.endc
.end
