* sequence: the order of events around a hold (R3, R6, second review case 4)
* Whole circuit on transistors, after CAL:
*   A  0.5 V pulse; B, 0.7 V, starts 0.5 us after A's READY: VOUT must keep A's peak and READY stay
*      latched (the input is frozen from READY until HOLD_RST);
*   C  0.5 V pulse with HOLD_RST released in the middle of its rise: C's peak is held;
*   D  1.0 V pulse, then HOLD_RST for the datasheet's minimum of 5 us, released 8 us after its peak;
*   E  50 mV pulse starting as that HOLD_RST falls, 8 us after D's peak: E's peak (on D's tail) is
*      held;
*   F  15 mV pulse starting 2 us after the HOLD_RST that follows E falls: held (R3);
*   G  0.5 V pulse whose HOLD_RST falls 0.8 us after it starts, so that TRACK begins (at the next
*      clock) about 1 us into its rise.
* Every HOLD_RST but C's lasts the datasheet's minimum of 5 us, which covers the clear and the
* taper, so TRACK begins at the first clock after it falls. C's lasts 1.7 us and is released 0.8 us
* before its peak, less than the datasheet allows, so TRACK comes after that peak.
* C, E, F and G are read 1 us after their own READY, as the ADC reads them.
* Figures: seq_second_pulse_mv, seq_midrise_mv, seq_after_large_mv, seq_small_after_reset_mv,
* seq_track_midrise_mv (held minus input peak, mV), seq_ready_latched (1 = READY stayed high from
* A's READY until HOLD_RST), and seq_ready_c, seq_ready_e, seq_ready_f and seq_ready_g (1 = READY
* came for that pulse early enough to be read before its own HOLD_RST).
.include top_fixture.spice

.param vdd=3.3 vdd_dig=1.8
.param tclk=1u trstn=20u tcal_end={trstn + 38*tclk} tp=2u
.param ta={tcal_end + 2u} tb={ta + 2.65u} tc={ta + 16u} td={tc + 11u} te={td + 10u} tf={te + 13u}
.param tg={tf + 11.5u} tstop={tg + tp + 6u}
.csparam start_c={tc} start_e={te} start_f={tf} start_g={tg}
.csparam watch_c={tc + 1.2u} watch_e={te} watch_f={tf} watch_g={tg}
.csparam close_c={tc + 5u} close_e={te + 6u} close_f={tg - 4.2u} close_g={tstop - 0.1u}
.csparam track_g={tg + 0.8u}
.csparam rise_time={tp} ready_level={vdd_dig/2}

bsrc vin_src 0 v = 0.3
+ + (time > ta ? 0.5*pow((time-ta)/tp, 4)*exp(4*(1-(time-ta)/tp)) : 0)
+ + (time > tb ? 0.7*pow((time-tb)/tp, 4)*exp(4*(1-(time-tb)/tp)) : 0)
+ + (time > tc ? 0.5*pow((time-tc)/tp, 4)*exp(4*(1-(time-tc)/tp)) : 0)
+ + (time > td ? 1.0*pow((time-td)/tp, 4)*exp(4*(1-(time-td)/tp)) : 0)
+ + (time > te ? 0.05*pow((time-te)/tp, 4)*exp(4*(1-(time-te)/tp)) : 0)
+ + (time > tf ? 0.015*pow((time-tf)/tp, 4)*exp(4*(1-(time-tf)/tp)) : 0)
+ + (time > tg ? 0.5*pow((time-tg)/tp, 4)*exp(4*(1-(time-tg)/tp)) : 0)
vhold hold_src 0 pwl(0 0
+ {ta+8u} 0 {ta+8u+2n} {vdd_dig} {ta+13u} {vdd_dig} {ta+13u+2n} 0
+ {tc-0.5u} 0 {tc-0.5u+2n} {vdd_dig} {tc+1.2u} {vdd_dig} {tc+1.2u+2n} 0
+ {tc+5u} 0 {tc+5u+2n} {vdd_dig} {tc+10u} {vdd_dig} {tc+10u+2n} 0
+ {td+5u} 0 {td+5u+2n} {vdd_dig} {td+10u} {vdd_dig} {td+10u+2n} 0
+ {te+6u} 0 {te+6u+2n} {vdd_dig} {te+11u} {vdd_dig} {te+11u+2n} 0
+ {tg-4.2u} 0 {tg-4.2u+2n} {vdd_dig} {tg+0.8u} {vdd_dig} {tg+0.8u+2n} 0)

.tran 10n {tstop} 0 50n
.save v(vin) v(vout) v(ready) v(xdut.h) v(xdut.frz)

* input peaks before READY: the input switch kicks the 1 kOhm source when it freezes the input
.meas tran pka max v(vin) from={ta} to={ta+tp+0.1u}
.meas tran helda find v(vout) at={ta+7u}
.meas tran ready_min min v(ready) from={tb} to={ta+8u}
.meas tran seq_second_pulse_mv param='(helda - pka)*1000'
.meas tran seq_ready_latched param='ready_min > vdd_dig/2 ? 1 : 0'

.control
run

* PEAKS OF C, E, F AND G, AND READS 1 US AFTER EACH OWN READY: its first rise once the pulse has
* started and HOLD_RST is low, which also catches a READY that comes before the peak. A pulse whose
* READY does not come before its window closes (its HOLD_RST) is read at the window's end, and
* counts as late.
foreach pulse c e f g
let start = start_$pulse
let watch = watch_$pulse
let close = close_$pulse
let window_end = start + rise_time + 0.1u
meas tran pk_$pulse max v(vin) from=$&start to=$&window_end
let ready_$pulse = 0
meas tran ready_$pulse when v(ready)=$&ready_level rise=1 td=$&watch
let read = ready_$pulse + 1u
let late_$pulse = 0
if ready_$pulse eq 0 or read gt close
let read = close
let late_$pulse = 1
end
meas tran held_$pulse find v(vout) at=$&read
end
let seq_midrise_mv = (held_c - pk_c)*1000
let seq_after_large_mv = (held_e - pk_e)*1000
let seq_small_after_reset_mv = (held_f - pk_f)*1000
let seq_track_midrise_mv = (held_g - pk_g)*1000
let seq_ready_c = 1 - late_c
let seq_ready_e = 1 - late_e
let seq_ready_f = 1 - late_f
let seq_ready_g = 1 - late_g
print seq_midrise_mv seq_after_large_mv seq_small_after_reset_mv seq_track_midrise_mv
print seq_ready_c seq_ready_e seq_ready_f seq_ready_g

* TRACK ENTRY OF G against its pulse's start
let track_entry_g = 0
let after_release = track_g
meas tran track_entry_g when v(xdut.frz)=$&ready_level fall=1 td=$&after_release
let track_g_us = (track_entry_g - start_g)*1e6
print track_g_us
quit
.endc
.end
