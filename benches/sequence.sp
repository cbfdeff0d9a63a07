* sequence: the order of events around a hold (R3, R6, second review case 4)
* Whole circuit on transistors, after CAL:
*   A  0.5 V pulse; B, 0.7 V, starts 0.5 us after A's READY: VOUT must keep A's peak and READY stay
*      latched (the input is frozen from READY until HOLD_RST);
*   C  0.5 V pulse with HOLD_RST released in the middle of its rise: C's peak is held;
*   D  1.0 V pulse, then HOLD_RST 7 us after its peak for the datasheet's minimum of 1 us;
*   E  50 mV pulse 8 us after D's peak: E's peak (on D's tail) is held.
* Figures: seq_second_pulse_mv, seq_midrise_mv, seq_after_large_mv (held minus input peak, mV) and
* seq_ready_latched (1 = READY stayed high from A's READY until HOLD_RST).
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param tclk=1u trstn=3u tcal_end={trstn + 34*tclk} tp=2u
.param ta={tcal_end + 2u} tb={ta + 2.65u} tc={ta + 16u} td={tc + 11u} te={td + 10u}
.param tstop={te + 4u}

bsrc vin_src 0 v = 0.3
+ + (time > ta ? 0.5*pow((time-ta)/tp, 4)*exp(4*(1-(time-ta)/tp)) : 0)
+ + (time > tb ? 0.7*pow((time-tb)/tp, 4)*exp(4*(1-(time-tb)/tp)) : 0)
+ + (time > tc ? 0.5*pow((time-tc)/tp, 4)*exp(4*(1-(time-tc)/tp)) : 0)
+ + (time > td ? 1.0*pow((time-td)/tp, 4)*exp(4*(1-(time-td)/tp)) : 0)
+ + (time > te ? 0.05*pow((time-te)/tp, 4)*exp(4*(1-(time-te)/tp)) : 0)
vhold hold_src 0 pwl(0 0
+ {ta+12u} 0 {ta+12u+2n} {vdd_dig} {ta+13u} {vdd_dig} {ta+13u+2n} 0
+ {tc-0.5u} 0 {tc-0.5u+2n} {vdd_dig} {tc+1.2u} {vdd_dig} {tc+1.2u+2n} 0
+ {tc+9u} 0 {tc+9u+2n} {vdd_dig} {tc+10u} {vdd_dig} {tc+10u+2n} 0
+ {td+9u} 0 {td+9u+2n} {vdd_dig} {td+10u} {vdd_dig} {td+10u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(xdut.h)

* input peaks before READY: the input switch kicks the 1 kOhm source when it freezes the input
.meas tran pka max v(vin) from={ta} to={ta+tp+0.1u}
.meas tran helda find v(vout) at={ta+7u}
.meas tran ready_min min v(ready) from={tb} to={ta+12u}
.meas tran pkc max v(vin) from={tc} to={tc+tp+0.1u}
.meas tran heldc find v(vout) at={tc+3.5u}
.meas tran pke max v(vin) from={te} to={te+tp+0.1u}
.meas tran helde find v(vout) at={te+3.5u}
.meas tran seq_second_pulse_mv param='(helda - pka)*1000'
.meas tran seq_ready_latched param='ready_min > vdd_dig/2 ? 1 : 0'
.meas tran seq_midrise_mv param='(heldc - pkc)*1000'
.meas tran seq_after_large_mv param='(helde - pke)*1000'
.end
