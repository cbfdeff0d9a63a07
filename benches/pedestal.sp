* pedestal: held output minus input with the input at baseline, after calibration, under mismatch
* Whole circuit on transistors from power-up: CAL, RESET, TRACK with the input at VBL; pedestal_mv
* is VOUT - VIN 5 us into TRACK. Beside it: VOUT - H (the buffer's offset, which the loop takes in,
* R3), the trim code, and READY over the baseline (must stay low, R2).
* untrimmed_mv, the pedestal before trim, comes from a second instance of the analog loop
* (benches/core_fixture.spice) at code 64 taken from RESET to TRACK at the same times: a sample of
* the same mismatch distribution, not the same die as the first (the logic always calibrates first).
.include top_fixture.spice
.include core_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param tclk=1u trstn=3u tcal_end={trstn + 34*tclk} tread={tcal_end + 5u} tstop={tread + 0.2u}

* no pulse: the input sits at the baseline; HOLD_RST stays low
vin_src vin_src 0 0.3
vhold hold_src 0 0

* the untrimmed loop: RESET until the whole circuit's CAL has ended, then TRACK; 5 ns edges
vrst64 rst64 0 pwl(0 {vdd} {tcal_end} {vdd} {tcal_end+5n} 0)
vfrz64 frz64 0 pwl(0 {vdd} {tcal_end} {vdd} {tcal_end+5n} 0)
vfrzb64 frzb64 0 pwl(0 0 {tcal_end} 0 {tcal_end+5n} {vdd})
vcal64 cal64 0 0
vcalb64 calb64 vdda 0
vhi hi vdda 0
x64 vdda vin vbl vout64 h64 swf64 swf64 ibias_pin cal64 calb64 frz64 frzb64 rst64
+ hi 0 0 0 0 0 0 0 hi hi hi hi hi hi core_fixture

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(xdut.h) v(vout64) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0) v(cal_done)

.meas tran vo find v(vout) at={tread}
.meas tran vi find v(vin) at={tread}
.meas tran hh find v(xdut.h) at={tread}
.meas tran vo64 find v(vout64) at={tread}
.meas tran ready_base max v(ready) from={tcal_end} to={tread}
.meas tran done_end find v(cal_done) at={tread}
.meas tran b6 find v(trim6) at={tread}
.meas tran b5 find v(trim5) at={tread}
.meas tran b4 find v(trim4) at={tread}
.meas tran b3 find v(trim3) at={tread}
.meas tran b2 find v(trim2) at={tread}
.meas tran b1 find v(trim1) at={tread}
.meas tran b0 find v(trim0) at={tread}

.meas tran pedestal_mv param='(vo - vi)*1000'
.meas tran untrimmed_mv param='(vo64 - vi)*1000'
.meas tran buffer_offset_mv param='(vo - hh)*1000'
.meas tran trim_code param='64*(b6 > vdd_dig/2) + 32*(b5 > vdd_dig/2) + 16*(b4 > vdd_dig/2) + 8*(b3 > vdd_dig/2) + 4*(b2 > vdd_dig/2) + 2*(b1 > vdd_dig/2) + (b0 > vdd_dig/2)'
.meas tran ready_quiet param='(ready_base < vdd_dig/2) && (done_end > vdd_dig/2) ? 1 : 0'
.end
