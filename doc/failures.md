# Design failures

Each failure met while designing, with its cause and fix. Runs are schematic unless they say
otherwise; scratch decks are not kept.

## First cut of the whole circuit

**F1. The trim DAC's currents went nowhere.** The op-amp's first netlist had ports trim_l and
trim_r, but no device on them: the folding nodes were internal nets f1 and f2. Every trim code
would have given the same offset and the search would end at code 0 or 127 with CAL_ERR. Found by
reading the netlist while chasing an offset. Fix: the folding nodes are the ports trim_l and trim_r
themselves (xschem/pdh_opamp.sch).

**F2. Untrimmed offset of 7 mV rms.** First sizes had short folding sinks (W=20 L=4) and a short top
mirror: their gm was twice the input pair's, so their mismatch dominated (8 seeds at tt_mm, DC,
closed loop: sigma 7 mV). Fix: sinks L=16 and mirror L=8 with the pair at W=80 L=2, gm of the
current sources near the pair's: sigma 1.5 mV over 10 seeds, so a 7-bit trim with 0.15 mV steps
covers +-4.5 sigma.

**F3. Low gain from triode folding sinks.** ncas put the folding nodes at 0.28 V, below the sinks'
saturation: gain near 40 dB, and the held value crept 0.15 mV/us through M5 at baseline. Fix: a
longer cascode-bias diode (folding nodes at 0.65 V); later, regulated cascodes (F6).

**F4. M5's off-leakage.** A wide M5 (W/L=40) leaked nA with its gate 0.2 V from vdda: the held value
rose 0.13 mV/us after the peak. Fix: M5 W/L=4 (W=2 L=0.5), and M5's gate clamped to vdda in HOLD
as in CAL (the logic's cal output is high from READY until HOLD_RST).

**F5. Cc from H carried the folding node's moves into H after the peak.** With Cc from H (rather
than from VOUT, to keep the buffer out of the compensation loop), the input pair's imbalance after
the peak moved the folding node by tens of mV and H by mV through Cc. First fix: a switch in series with
Cc, open in CAL and HOLD. That left Cc's lower plate floating in HOLD; its leakage drifted it toward
its own dc level and H with it through Cc: -20 uV/us in the droop bench at 70 C (capture run at tt,
schematic). Second fix: the regulated cascodes (F6) pin the folding node at one Vgs whatever the
input does, so Cc is wired to it for good, with no switch; both op-amp inputs sit on VBL in HOLD.

**F6. Relaxation oscillation at moderate currents (the loop's R4 case, met).** In a tracking bench
with an ideal buffer, a 0.1 V pulse made M5 conduct in bursts (0 to 6 uA at about 4 MHz): the loop
was unstable below about 1 uA. The loop bench (break at the op-amp's (-) input) gave 65 deg at
9.2 uA but 0 deg at 10% and -18 deg at 1% of it: X carried about 90 fF (wide cascodes, M5 W=4
L=1, switches of 1 um), and the folding pole gm4/Cc sat near the crossover. Fix: regulated
cascodes on both folding nodes, M5 at W=2 L=0.5, minimum switches and replica on X. With a 12 MHz
ideal buffer: 62, 47, 47 and 52 deg at 100%, 10%, 1% and in RESET.

**F7. The two-stage buffer is too slow for the loop.** The first buffer (two-stage Miller, 2.5 MHz)
put its pole on the loop's 3 to 4 MHz crossover: 40 deg at full current and -17 deg at 10% in the
loop bench. Cause: the plan's budget split, read as a follower that must have high gain; inside
the loop its gain error is corrected, only its speed counts. Fix: a single-stage follower near 13 MHz
(buffer_phase_margin 67.5 to 70.2 deg in the full run of the first cut).

**F8. ngspice's trapezoidal integration mis-clocked the logic's flip-flops.** The kit's cell netlists
carry no parasitic capacitance; with the default method the clock-in-bit counter failed to clear
and CAL_DONE never rose. Fix: `.option method=gear` in the whole-circuit benches.

**F9. A measure that referred to another measure's time.** `find ... at=t_calx` is not accepted by
ngspice (undefined parameter at parse time); the capture run died. Fix: `find ... when ...`.

**F10. The logic as kit cells was too slow and mis-clocked in the whole circuit.** With gear, the
whole-circuit capture run took 7.5 minutes (plan's ceiling: 3), and the SAR's flip-flops still
skipped and repeated states (the code went 64, 96, 40, 44, 46 and stayed; CAL_DONE never rose).
Fix, the plan's fall-back (R8): the RTL runs in Icarus inside ngspice (XSPICE d_cosim), with a
sky130_fd_sc_hd buffer between each bridge and the analog; a capture run then takes about a minute.
The kit-cell netlist is still built by `make logic` and stands in signoff/pending.

**F11. M5's turn-off overshoots, at loop release and at the peak.** With the loop's phase margin
near 35 deg at 1% of the charging current, M5 does not stop at once when the input turns: the
capture run at tt read +2.2 mV of held minus peak, and +2.8 mV at baseline after RESET, with the
CAL residual only +0.27 mV. Attempts so far: a keep-alive sink (X stays in range; the bursts of
F6 are gone), a lighter X and regulated cascodes (F6), a faster buffer (F7). What is in now: a
CAL-only current into trim_l, so that CAL trims for about -1.6 mV and the systematic part of the
overshoot is taken out in advance: +0.65 mV held minus peak and +1.29 mV at baseline at tt
(capture run, schematic). It is sized at one corner and one amplitude; the rest of the overshoot
moves with them, so the corners and the linearity's max_error row say how far it holds.

**F12. A keep-alive switch below its current source kept draining H in HOLD.** With the switch at
the source of the 2 nA sink, the sink's source node charged slowly through the sink after READY,
and H drooped by -12 to -18 uV/us at 70 C (droop run at tt, 70 C, schematic). Fix: the switch sits
on H's side; droop +3.6 uV/us in the same run.

**F13. An unknown from a comparator caught at mid-level stopped the search.** In 2 of 10 pedestal
samples at tt the code stayed at 64 and CAL_DONE never rose. The adc_bridge in front of the
co-simulated logic read the sense chain's output as unknown while it sat between 40% and 60% of
VDDD, and the unknown went into the trim register and stayed. A real flip-flop resolves such a
level one way or the other. Fix: the bridges read at half VDDD with no band (pedestal run at tt,
10 samples: every CAL ends with CAL_DONE).

**F14. The last two trim bits always read 0 under mismatch.** In the same 10 samples bits 1 and 0
of the final code were 0 every time (in the nominal capture run bit 0 was 1), so the code can sit
up to 3 steps (0.9 mV) low, which is the sign of the pedestals seen (+0.5 to +2.3 mV). Cause,
found from a waveform of one sample's CAL and a DC run of the DAC alone: the DAC's bits were
sized by W (bit 0 W=0.42, reference W=70 in fingers of 4.1 um), and the kit's narrow hv PMOS
carries about five times its share: bit 0 gave 31 nA where 6 were meant, bits 0 to 3 gave 31, 45,
51 and 67 nA, so the DAC was far from binary and not monotonic. Fix: every current in the DAC is a
count of identical W=0.42 L=4 devices, each its own instance (reference 167, bit k 2^k): bit 0 to
3 now give 6.3, 12.6, 25.2 and 50.2 nA, and the codes of the ff_hot pedestal samples end on odd
values too (single run `signoff sim signoff/pdh.toml pedestal --corner ff_hot`). The plan's static
check of codes c-1, c, c+1 (R1) is still to be built.

**F15. A wider trim step for a larger untrimmed offset.** The 30-sample pedestal run put the
untrimmed pedestal at -0.4 to +14.3 mV (a systematic part near +6 mV, sigma about 3.3 mV), beyond
the 7-bit range of +-9.6 mV at 0.15 mV a step; CAL then ended at a rail. Fix: 0.3 mV a step (the
plan's largest), +-19 mV of range. The systematic part itself is not yet found.

**F16. The droop window opened before READY.** The droop bench measured the 15 mV hold from 2 us
after the peak, but READY comes up to 3.5 us after so small a peak: the window caught the
loop still in TRACK (keep-alive sink on, M5 not yet clamped), and read +15 (tt) and +25 uV/us (ss_cold) at 70 C in run A. Fix: the
window starts 4.5 us after the peak, 1 us after READY at the latest; -2.6, +1.6 and +1.7 uV/us
at tt, ss_cold and ff_hot (single runs, schematic).

## Repaired loop, corners and the drawn core

Figures are schematic unless they say extracted, from single runs of
`signoff sim signoff/pdh.toml BENCH --corner CORNER` unless named otherwise.

**F17. Whole-circuit runs died with a time reversal in the co-simulation (C5).** Reproduced in the
capture bench at ss with VDDA 3.6 V and -20 C: the error came at 0.524 us, at the first clock edge,
where the logic leaves its reset while VDDD is still ramping. Cause, read from ngspice's d_cosim
and dctran sources and confirmed with the RTL printing its own event times: the adc_bridge's
event falls inside an analog step, Icarus runs it when that step is accepted, and an output that
comes more than the d_cosim delay (1 ns by default) before the end of the step makes d_cosim cut
the step back to the output. When the shortened step then fails to converge, ngspice divides it
by 8 from the last accepted point and lands before the event that Icarus has already run. Fix: the
co-simulation's outputs carry a fixed 50 ns delay, no less than the benches' largest step, so
d_cosim never cuts a step back. The reproducing run then finished with no reversal and held the
peak at -0.45 mV; READY comes 50 ns later than before.

**F18. The systematic +6 mV of untrimmed pedestal (F15) was the top mirror in triode.** The PMOS
cascode bias left 0.16 V across M7a/M7b, so the two halves of the mirror differed whenever X was
away from d1. Fix: a new cascode bias and a folding branch of 3 to 4 uA, with every device of the
X-side stack saturated from M5 at the keep-alive current up to 9.2 uA. The pedestal at code 64 with
nominal devices is now +0.06, +0.04 and +0.17 mV at tt, ss_cold and ff_hot (capture bench).

**F19. Gain to X of only 600 at ff_hot.** Impact ionisation in M8b at L = 2 and 70 C. Fix: L = 4.

**F20. Low margins at 10 % and in RESET.** The gain-boost amplifiers of the regulated cascodes ran
at 0.4 uA and put the folding pole, loaded by Cc, near the crossover. Fix: 2 uA each; loop bench
56.5 / 60.6 / 51.0 deg at 10 % and 62.8 / 66.3 / 58.3 deg in RESET (tt / ss_cold / ff_hot).

**F21. A current floor on M5's drain, tried and dropped.** It made the inner loop unstable at
baseline, because M6's pole at 0.5 nA sits inside that loop.

**F22. 96 mV of overshoot when TRACK began in the middle of a rise (tt), with READY too early.** The
3 uA folding branch slewed against the 2.7 uA that Cc draws at 0.92 V/us. Fix: a 4.2 uA branch.

**F23. The trim DAC's bias settles in about 15 us after power-up.** Its gate node carries about
15 pF of matched devices on 1 uA. With RST_N at 3 us, CAL ran on a drifting DAC and 2 of 3 tt
samples ended near code 96 with -5 mV of pedestal; with RST_N at 20 us the same die ended at code
76 with +0.14 mV. Fix for now: the benches and the datasheet release RST_N 20 us after the
supplies and IBIAS.

**F24. Drawn core: the DAC's bit nets shorted to an op-amp net.** The DAC's d0..d6 and the op-amp's
d1 had the same name in the flat drawing. Fix: the DAC's nets are bit0..bit6 in the script.

**F25. Drawn core: the pair's dummies were counted as devices.** With their gates on VDDA netgen
kept them. Fix: every terminal of a dummy on its source net.

**F26. Drawn core: the GDS top cell took the name of its path.** Magic's `save` with a path renamed
the cell. Fix: the script changes into the output folder first.

**F27. Drawn core: via2 spacing on the diode-connected L = 0.5 devices** (gate and drain lines 0.395
um apart). Fix: one merged via2 for each cluster of one net.

**F28. Drawn core: capm.11.** Metal3 came within 1.34 um of a MIM. Fix: the top plate's via stack
2 um further out.

**F29. Drawn core: up to 13.5 fF from swinging nets onto H.** H ran in the channels beside g5 (M5's
gate, which bypasses the cascode), gb, ib_op, inp and frzb: 1.5 to 4 mV on H for their swings.
Fix: H on its own metal4 line between two VSSA lines, joined by short stubs, the devices with a
terminal on H at the ends of their rows. Every coupling from a swinging net to H is now under
0.05 fF (extracted, layout/coupling.py).

**F30. Drawn core: the swapped-plate fault stopped building** once the script refused a cap whose top
plate was not H, so the fault errored instead of failing LVS. Fix: plates routed by net name, so
the fault fails LVS on the swapped plates alone.

**F31. Drawn core: a Tcl error left the old GDS in place**, and extraction read it. Fix: the make rule
fails unless Magic's log ends with the cell's summary line.

**F32. Benches: `>` and `<` in a control-section `let` are ngspice's redirections.** A flag written
with them wrote a file instead of comparing. Fix: gt, lt and eq.

**F33. Benches: scratch decks without signoff's .spiceinit gave loop margins up to 40 deg off.**
The kit needs `ngbehavior=hsa`; with it the loop figures do not depend on the order of the cases.

**F34. Benches: a late READY was taken from the next pulse.** The sequence bench's read found the
next pulse's READY when one was missing (-35.7 mV at ss_cold). Fix: each READY is searched in its
own pulse's window, and a missing one is flagged (seq_ready_in_time).

**F35. The inner-loop bench prints 336 to 351 deg at 100 % of the charging current.** The broken
loop's phase starts at +180 deg there (about 0 deg at the other currents) and the bench takes
180 deg plus the phase with no wrap. Read by hand from the same runs, the margin at 100 % is -4.9
(tt), +3.4 (ss_cold) and -10.1 deg (ff_hot): the local loop X, M5, H, Cc crosses near 34 MHz,
where the folding node's pole is thought to take the phase (not shown). Trials in scratch decks:
40 kOhm of kit poly in M5's source gives 60 deg at tt but leaves M5 in triode at ss_cold; with M6's
gate bias at L = 20 as well, 50, 46 and 44 deg; a resistor in series with Cc costs margin at 3 %.
None is in the circuit; the row stays open.

**F36. A taper after HOLD_RST's fall lost the pulse that follows a minimum HOLD_RST.** The first
reset sequence began its 2 clocks of weak leg and a dead clock only when HOLD_RST fell, so TRACK
came 3 to 4 us later and a 50 mV pulse starting at the release peaked before TRACK: -25.5 mV at tt
(sequence bench), a row that the first cut had met. Fix, as the second review proposed: the strong
leg clears for 2 clocks from HOLD_RST's rise, the weak leg holds alone for 2 more, it opens as
HOLD_RST falls, and TRACK begins at the next clock; the minimum HOLD_RST becomes 5 us. The same case
now reads +0.23 to +0.30 mV at the three corners.

**F37 to F39. max_error at ff_hot, 1.058 mV against 1.0.** The error grows with amplitude (+0.15 mV
at 15 mV, +1.06 mV at 1.0 V at ff_hot), so most of it is the loop's turn-off overshoot near the
peak, where the margin at 3 % of the charging current is 34 deg at ff_hot. The first cut met the row
only because a CAL-only current pre-compensated the overshoot, and the review had that current
removed (C1). Attempts, each with the linearity bench at the three corners:
- F37: Cc from 38 to 42 um square. The margin at 3 % rose to 46 deg at ff_hot, but the held values
  broke by -83 to -127 mV. The cause was not looked into (the folding branch slewing against the
  larger Cc is suspected); dropped.
- F38: Cc at 46 um square: 55 deg at 3 %, the held values off by -104 to -168 mV. Dropped.
- F39: a rounding unit in the trim DAC (one unit onto out_l in CAL only, half a step, so the search
  ends on the nearest code rather than the one below the null): the nominal code stayed 64 at
  ff_hot and max_error read 1.053 mV; two mismatch samples at ff_hot and tt moved by one code or
  none. Not kept, because it would change the drawn DAC for no shown gain.
What remains is the loop's low-current margin itself (C8, D3): a faster second pole near the peak,
which needs the op-amp's currents and Cc raised together and the drawn core to follow.

**F40. A limit cycle at baseline keeps the pedestal's slope above 10 uV/us at tt and ss_cold.** VOUT
falls through the keep-alive sink at about 26 uV/us and M5 lifts it by about 0.13 mV every 8 us, so
the pedestal read depends on the phase of the cycle by up to 0.07 mV and the slope row cannot be
met by waiting. ff_hot settles. Not mended: the loop's gain and response with M5 at the keep-alive
current set it.

## Sequence cases

**F41. READY latched on the catch-up of a mid-rise TRACK (sequence case G).** TRACK began 1.05 us
into a 0.5 V rise with VIN 258 mV above H. X fell to 0.88 V, M5 carried 30 uA and H rose at
2.6 V/us. VOUT passed VIN 170 ns after TRACK entry, but X stayed low for 45 ns more, so VOUT went
130 mV above VIN. The comparator tripped, READY froze the input 0.7 us before the peak, and the
held value read -56 mV at tt (scratch copy of the case, single run). Fix in the logic: after
HOLD_RST, READY is armed at the first clock in TRACK, and a ready_raw that is already high sets
it then. The TRACK after CAL is armed at once, so CLK may still stop as CAL_DONE rises. With this
alone the case read +7.1 mV at tt and +0.49 mV at ss_cold (sequence bench). At tt a second
catch-up overshot the peak (F42).

**F42. A folding node saturated on a full swing of the pair.** The folding sinks carried 8.3 uA,
less than the 8 uA tail together with up to 1.2 uA from the trim DAC. During the catch-up the
whole tail went into trim_l, its regulated cascode cut off, and trim_l rose from 0.85 to 1.8 V.
X could not recover until trim_l came back, which caused the 45 ns delay of F41. With M5 off after
the overshoot, trim_r climbed to 1.02 V and pulled H down through Cc by 30 mV as it relaxed. That
opened a second gap of 36 mV, and the second catch-up ended 6.6 mV above the peak. In a scratch
copy, wider sinks kept both nodes within 20 mV of their level and left a single overshoot of
36 mV, which VIN then passed. Fix: sinks at L = 8 instead of 10, about 10.4 uA (scaled from the
8.3 uA, not measured). Sequence bench: seq_track_midrise +0.47 (tt) and +0.38 mV (ff_hot), with
the other cases within -0.20 to +0.49 mV. The loop bench at tt gives 63.3 deg at full current,
54.2 at 10 %, 38.9 at 3 %, 22.9 at 1 % and 61.4 in RESET, with tau 45.0 ns at 3 %. The linearity
bench at ff_hot gives inl 0.19 and max_error 0.683 mV (single runs, schematic).

**F43. A HOLD_RST of 1.7 us released 0.8 us before the peak (sequence case C) cannot be held.**
At 1 MHz the clear and the taper end 2 + 2 clocks after the first clock that follows HOLD_RST's
rise, which is 4 to 5 us after the rise. For TRACK to begin as HOLD_RST falls, the clear and the
taper would have to fit in 1.7 us minus up to 1 us of clock phase, so no clocked taper fits. An
untapered release opens the strong leg at about 0.8 uA of M5 current (3.5 mV, C3), and clearing a
held 1.3 V to 1 mV on the 5 kOhm leg alone takes about 0.45 us. Even with a taper that cost no
time at all, TRACK would begin 1.2 us into the rise with VIN 340 mV above H. That is a larger gap
than case G, 0.8 us before the peak. Not attempted in a circuit. The row stays open. The case is
shorter and later than the datasheet's minimum HOLD_RST allows.

## Loop at full and low current

Figures in this section are single `signoff sim signoff/pdh.toml BENCH --corner C` runs on the
commits of the loop redesign, schematic unless they say extracted. Extracted loop figures come from
the loop deck on the extraction of the drawn core of the same commit.

**F44. The drawn core's X side carries far more than its estimate.** M5's gate net g5 ran across the
full 170 um row (110 fF) and X had 38 fF, against 5 fF estimated, so the second pole gm5 Cc/(C_X C_H)
fell below the outer crossover at low current. Extracted loop at tt: 46.3 / 24.2 / 9.2 / -3.9 deg at
100 / 10 / 3 / 1 % of the charging current. Fix: g5 routed beside X (20 fF), which gave 57.2 / 37.0 /
18.9 / 6.4 deg; the rest came with F53.

**F45. The local loop had no margin at full current.** On the inner bench rebuilt around the op-amp's
own cell with the extracted wiring (and its phase folded, F35) the margin at 100 % was -22.1, -6.8 and
-30.0 deg at tt, ss_cold and ff_hot. It is not trim_r's wiring: removing all 158 fF moved tt from -22.1
to -21.8 deg. Cc's current enters the regulated cascode M4b, and with a current-source load the boost
amplifier integrates, so the two integrators rang at sqrt(gm4 GBW / C) near 15 to 30 MHz with a
damping near 0.1, where the local loop crosses at full current. Fix in F51.

**F46. Wider folding sinks alone.** M3 at W = 6.4 um gave the local loop 73 deg at 100 % but lowered
every outer margin (41.2 / 25.4 / 15.6 / 13.3 deg, tau3 51.5 ns, lumped extracted wiring), because the
top mirror went into triode (F50). Not kept in that form.

**F47. A plain cascode on M4 instead of the regulated one.** Local loop 40.6 deg at 100 %, outer 45 /
16 / 9.5 / 4.9 deg: Cc in series with 1/gm4 makes a pole near 5 MHz. Dropped.

**F48. An RC on the boost output with the 1.6 uA boost.** 26 to 49 deg at 100 %: the boost was too slow
for its gain to flatten. Dropped.

**F49. A series resistor with Cc** (1 to 10 kOhm, ideal, scratch only). 20 to 30 deg at 100 %, and the
outer margin at 10 % fell to 56 deg. Dropped.

**F50. More current in M4 alone.** The outer margins fell to 37 / 21 / 8 / 5.5 deg, because M7 went
into triode (VDS 0.04 V). Fix: M7 at L = 1 and its cascode bias diode MPC at L = 3.

**F51. The boost's own wiring.** 75 fF of extracted wiring on gb took the local loop at 100 % to
11.8 deg. Fix: a boost load whose gain flattens near 7 above 2 MHz (MLa and MLb, a PMOS of about
200 kOhm in series with a 16 um MIM), 4.8 uA of boost current, and gb routed locally (150 to 25 fF).
Local loop after the redesign: 54.9 / 61.7 / 57.7 / 50.9 deg at tt, 55.2 / 63.1 / 58.7 / 51.3 at ff_hot.

**F52. Degenerating M5** (20 to 40 kOhm). Outer margin at 100 % fell to 43 deg and M5 went into triode
at ss_cold. Dropped.

**F53. M5's current followed the pulse over 30 : 1, and the outer loop's second pole with it.** Fix: a
standing sink MS of 4 uA on M5's drain in every mode, so that M5 never runs below it and only the excess
reaches H through M6; the replica and the trip reference carry twins of it, so that CAL trips where
TRACK settles. Lumped extracted wiring at tt: 10 / 3 / 1 % margins from 37.5 / 24.2 / 15.0 to 51.3 /
48.8 / 44.2 deg. Kept.

**F54. M5 at W = 3 um.** Outer margins up 3 to 4 deg, but the local loop fell to 26 deg at 100 %.
Dropped.

**F55. Cc of 37 or 40 um with an 11 uA tail, or a pair of W = 160 um.** Each only moved the trade
between tau3 and the ff_hot margins. Dropped.

**F56. Boost loads tied to a replica of the cascode gate.** The boost's gain at dc fell to 7 and one tt
pedestal sample read 1.34 mV. Replaced by the MIM in series (F51), which keeps the full gain at dc.

**F57. Droop of -130 uV/us in HOLD.** With the loop open X sat at its low rail, pushed M4 into triode,
trim_r fell 5 mV and Cc carried it onto H. Fix: MXL, an NMOS follower from gb that holds X above trim_r
(+0.95 uV/us at tt, 70 C). MP6c, which ties M6's gate high while M5 is clamped, did not change the
droop and is kept only as protection.

**F58. 35 fF on n56 cost 9 deg at 1 %.** The node's pole gm6 / C_n56 sets the margin at low current.
Fix: MS as one W = 4 finger, M6 one narrow finger, and strip order (14 fF).

**F59. A source switch for M5 instead of the gate transmission gate** (scratch only). ff_hot 51.0 and
45.6 deg at 3 and 1 %, but the local loop fell to 36.5 deg at 100 %. Not done.

## Rounding of the trim code

**F64. A half unit of W = 1 um carries a whole unit.** The narrow-width shift gives 1.01 units (200
devices at tt). Fix: two units in series, 0.50 to 0.51 of a unit, sigma 3.2 %; the half step's sigma is
0.017 to 0.021 LSB over 60 DACs.

**F65. Drawn core: metal3 minimum area (met3.6).** The middle stripe of each half unit got a terminal
and a zero-length track. Fix: that stripe gets no terminal.

**F66. The trimdac row read 3.69 % once it held the half unit to 2 % of its own current.** The bits'
row is unchanged, and a new row trimdac_half judges the half unit in steps (limit 0.05 LSB).

**F67. Code errors remain after rounding** (`--samples 2`, five seeds at tt and ss_cold, three at
ff_hot, before the loop redesign). 0 misses in 10 at tt, 3 in 10 at ss_cold, 4 in 6 at ff_hot. At
ss_cold the misses are near-ties (the pedestal at c against its nearer neighbour: +0.115 / -0.108,
+0.124 / -0.120, -0.173 / +0.127 mV). At ff_hot CAL's null lay 0.1 to 1.6 steps above TRACK's,
because the offset CAL nulls against the offset TRACK settles at (calpoint) had grown from 0.023 to
0.189 mV with the L = 8 folding sinks of F42. The loop redesign brings calpoint to 0.0003 to 0.0005 mV.

**F68. The static check's neighbour reads still moved by up to 28 uV/us.** Fix: 32 clocks at each
neighbour code instead of 16; the reads then move by 1 uV/us or less in 7 of 8 samples, and every
verdict on the same dice is unchanged.

**F69. The DAC unit's sigma is 4.7 %, not the 2.6 % the schematic claimed.** The DNL sigma from code 63
to 64 is 0.61 LSB (60 DACs) against a 0.3 LSB budget, and the mean step there is 20 % small. Not
mended; the comment beside bit 6 gives the measured figures.

## The drawn core in the whole-circuit benches

**F60. The hand-over charge was read a clock late.** The capture bench integrated M6's drain current
from TRACK entry, one dead clock after the weak reset leg had opened, so it read 0.04 fC and missed
the step that the leg's opening leaves on H. The extracted core keeps no device names either. Fix: the
bench reads the weak leg's own current (MWK, outside the core) over the 500 ns before it opens, and
the charge as 10 pF times the step of H from that window's mean to 200 ns after TRACK entry. On the
schematic of the loop redesign this reads 0.77 to 5.79 fC against the 2 fC row (run D), so the row is
open.

**F61. A weak leg of res_xhigh_po held H at 4.97 V.** A first try at a 2.6 MOhm weak leg used the kit's
res_xhigh_po_0p35 in the same five segments. Under signoff's compatibility mode one pedestal sample at
tt ended with H at 4.97 V, above VDDA, and CAL at code 95; the same deck run without that mode stopped
on an out-of-range power in the resistor's body expression and otherwise read 0.81 mV at code 100. Fix:
the weak leg stays on res_high_po_0p35, five times longer (F62).

**F62. The hand-over charge with the weak leg at 0.5 MOhm** (F60: up to 5.79 fC). 20 mV across
0.5 MOhm left 32 to 41 nA in M5's branch into H when the leg opened. Fix: the weak leg at 2.5 MOhm
(five res_high_po_0p35 segments of L = 450 um), so 8 nA at most. Capture at tt, ss_cold and ff_hot:
1.48, 2.13 and 0.78 nA, -1.16, -1.79 and -0.34 fC; pedestal at tt (two samples) 0.40 and 0.11 mV;
sequence and linearity at tt unchanged within 0.1 mV (single runs, schematic).

**F63. Dice with a positive untrimmed offset were left above their target after CAL.** Run E: the 18
samples whose untrimmed pedestal is positive (+0.25 to +15.2 mV) read their trimmed pedestal at -0.06
to +1.00 mV with VOUT falling at 25 to 61 uV/us, near the keep-alive sink's rate on 10 pF, and held
11 of the 13 code errors. The 12 with a negative offset read -0.10 to +0.12 mV with slopes of -4.3 to
+17.1 uV/us. The 2.5 MOhm weak leg (F62) did not change this (tt sample 1: +0.40 mV, -31 uV/us). A
rerun of that sample with the inner nodes saved shows two steps up on H. When the strong leg opens
it carries 2.45 uA, and H steps up by 1.3 mV, which the weak leg bleeds at 0.7 mV/us. With H above
the target M5 is off, the standing sink pulls M5's drain n56 to 0 V and M6 is cut off. When the
keep-alive sink has brought H down, M5 turns on from there, n56 has to climb 2.2 V before M6 conducts,
and the turn-on overshoots by 1.4 mV (296.2 to 297.6 mV at 68 us). That kick, ten times the 0.13 mV
of the first cut, is what left these dice above the target. A try with VRST at VBL - 4 mV (one 2 uA
sink unit) and the 0.5 MOhm leg gave a smaller first step (hand-over 0.88 nA, 0.92 fC at tt), but
both tt samples still fell at 30 and 31 uV/us, and the loop bench's RESET case lost its crossover. It
was not kept. Fix: a clamp keeps n56 a few hundred mV below M6's turn-on while M5 is off (MNC, an
NMOS follower whose gate sits at the source voltage of a replica of M6 at 20 nA, MCR, shifted up by
MCD, ten times MNC's width). In the same sample n56 now stops at 1.53 V, the turn-on kick is 0.18 mV
and the pedestal reads +0.07 mV. Run F: pedestal -0.13 to +0.11 mV over 30 samples (stretch met),
code errors 5 of 30, power 293 uW. VOUT still runs in a cycle of about 0.1 mV at baseline, so the
slope row misses in 18 of 30 samples (-36 to +44 uV/us). The three attempts at that row are the weak
leg, VRST and the clamp.

Figures in the notes below are extracted, from `signoff sim` runs of single benches on the drawn
core of the commit named, before the sign-off moved to the extraction.

**F70. CAL ran to code 127 on the first extraction.** The channel tracks were in name order, so the
auto-zeroed sense node sn ran beside sense (27.2 fF) and presetb (18.6 fF), and sr beside sense and
swf. Each preset release kicked sn up by 0.11 V (11 fC), against a "code too high" signalled only by
the replica's sink. Fix (6779aab): the sense nets on guarded tracks and spines between VSSA shields,
and strips hung from the top of their row; sn to sense 0.14 fF, to presetb 0.77 fF. CAL then found
code 64, 64 and 66 at tt, ss_cold and ff_hot.

**F71. The CAL decision from above took 33 us at tt on that extraction and never settled at
ff_hot** (97 fF on sn and 50 fF on sr against about 10 fF on the schematic). The loop redesign's
trip diode at the standing current cured it: 0.14 to 0.15 us at the three corners on the drawn
cores of d87b400 and 8551f7e.

**F72. Droop of +283 uV/us at 70 C on the extraction of the first loop.** In HOLD, H followed trim_r
through Cc while X still moved. It went with the loop redesign and MXL (F57): +0.06 to -0.20 uV/us
on the drawn core of 8551f7e.

**F73. CAL ended at code 60 on the extraction of the redesigned loop.** sense ran beside swf (20 fF)
and tail (11 fF), and presetb beside pcas, tail and X; each sense edge pushed the (-) input and X
oscillated near the null, and each preset release kicked X by 125 mV. Fix (d87b400): tracks and
spines grouped into quiet, signal and switching nets with a VSSA shield between the groups (every
such coupling 2.6 fF or less).

**F74. Every small pulse after a HOLD_RST was lost on that drawing.** H stood about 14 mV high at
TRACK entry: frzb ran beside inp (38 fF) and d1 (13 fF), and calb beside d1 (31 fF). The grouping of
F73 removed these; part of the 14 mV was F76.

**F75. The loop's margin at 1 % fell to 36 deg at ff_hot on the extraction.** X and g5 climbed on
metal2 past a 30-track channel and carried 37 and 17 fF. Fix (8551f7e): the loop's nets on the
lowest tracks; 44.4 deg at ff_hot, 50.1 at tt (a stretch row).

**F76. A 15 mV pulse read +1.5 to +1.6 mV at ff_hot.** ks, between the keep-alive sink's switch MK2
and its source MK1, ran across the whole core (64 fF). It waits near 1.2 V while the sink is off, so
at TRACK entry it put 5 to 7 mV of charge-sharing on H, which the one-way output cannot take back.
Fix (8551f7e): MK1 beside MK2, ks local (3.3 fF); max_error at ff_hot 0.37 mV.

**F77. Whole-circuit runs on Magic's netlist were slow** (capture 105 s at tt, up to 321 s before
F73 had halved the time steps). Magic extracts 420 transistors, every finger and DAC unit and 45
dummies with every terminal on VDDA, against 87 in the schematic. Fix (c1c21de):
layout/merge_devices.py merges parallel copies into one instance of mult = m (the kit scales the
mismatch by mult, so the statistics are those of separate units) and drops the shorted dummies,
keeping every capacitor; the capture at tt reads the same to five digits in 59 s. signoff takes it
as the project's own extraction (`extracted` key), which it checks against the schematic.

**F78. CAL ran to code 127 on sample 10 of the extraction at tt and ss_cold** (run G). The trim
never saw both answers: X stayed near 1.0 to 1.16 V while the code climbed from 64 to 127, so the
die's offset lay beyond the 63 trim steps above code 64 (about 14 mV), and the logic set CAL_ERR as
it must. The extraction draws the mismatch in another order than the schematic, so its sample 10
is another die. A sensitivity run (each transistor's threshold moved by 1 mV in turn, input offset
read in TRACK at baseline, doc/runs.md) gave an input offset sigma of 4.54 mV at tt and 4.96 mV at
ss_cold, so the trim range was only 2.7 to 3.2 sigma against the 4.5 sigma of the plan. The top
mirror M7a/M7b (W=40 L=1) gave 4.3 mV of it: its gm is 1.6 times the pair's and its area only
40 um2. Fix (b82553e): M7 at L=2 with W/L kept, so its Vdsat (0.15 V) stays under the 0.21 V that
the cascode bias leaves it; sigma 2.70, 2.89 and 2.33 mV at tt, ss_cold and ff_hot, so the range
covers 5.3, 4.7 and 5.7 sigma. A longer device at the same area (W=20 L=4) would have cut sigma to
1.7 mV but left M7 in triode with the present cascode bias. Every extracted sample then finished
CAL (run H). The larger gate load on d1 cost the extracted loop 2 to 3 deg at tt (100 %: 60.6 to
57.2 deg; 1 %: 42.1 to 40.0 deg, loop bench on the extractions of cc9c882 and b82553e).

**F79. The loop bench printed a phase margin of 355 deg on the extraction after F78.** Sparse 1.3
returned alternating garbage (loop gain jumping between 10 dB and 200 dB from one frequency point
to the next) for the ac solve with the 1 TH and 1 TF of the loop break, while the operating point
was right. Fix (b82553e): the loop bench solves with KLU, which gives a clean curve (57.2 deg at
100 % on the extraction, tt) and the schematic's figures unchanged to 0.01 deg.

**F80. On the drawn core the pedestal is read on a slope** (run H, extracted core). After CAL the
loop closes from H at VRST, 20 mV below its target, and M5's turn-off at the end of that catch-up
leaves VOUT 0.8 to 1.1 mV above the target (0.1 mV on the schematic). Nothing but the keep-alive
sink brings it down, at 25 to 35 uV/us, so 28 us after CAL_DONE the pedestal row reads -0.15 to
+0.40 mV while VOUT is still falling, and the slope row misses in 30 of 30 samples. The static
check of c - 1, c and c + 1 reads three points of that slope, so its verdict is off by up to a
third of a step (12 of 30 code errors). The drawn core before F78 (cc9c882, tt, two samples) falls
the same way, at 29 and 35 uV/us. The overshoot of the catch-up is the loop's response at low
current, whose margins are lower on the extraction (1 % at ff_hot 30.9 deg against 45 on the
schematic); it is not mended. The pedestal bench was reading before the loop had settled, which
the review's C2 forbids: it now holds each code for 60 us after CAL_DONE and after HOLD_RST
(e5f6e9f), and the datasheet gives that settling time. With it (`signoff sim signoff/pdh.toml
pedestal --corner CORNER --samples 10 -j 3` at the three corners) the pedestal reads -0.11 to +0.10
mV, code errors fall to 0 of 30, and the slope misses in 22 of 30 samples, now in the cycle of
about 0.1 mV of F40 at baseline.

**F81. The kit-cell logic mis-clocked because ngspice's step control could not see it (the cause
of F10).** The kit's cells carry no parasitics, so each of their nodes holds far less charge than
ngspice's default chgtol of 10 fC, and the truncation-error check never looked at them. ngspice then
accepted steps in which a latch flipped while its clock stood still, or in which one register's new
output reached another register's D within the step that clocked it; in the capture at tt the
one-hot state register emptied at the first edge and CAL_DONE never rose. Pin order, supplies,
reset polarity and synthesis were checked and are right (Icarus on the gate-level netlist with the
kit's functional models gives CAL_DONE at the right edge). Fix, outside CI: chgtol=1e-16 with
trtol=1 in benches/capture_kitcells.sp; the capture at tt then gives code 64, +0.19 mV and READY,
against +0.23 mV co-simulated, in 18 min 14 s instead of 1 min 8 s (doc/runs.md). The co-simulated
RTL stays in the sign-off benches.

**F82. The sequencer can die on a HOLD_RST or RST_N edge just before CLK's rising edge.** Yosys
recodes the sequencer one-hot, and HOLD_RST, and the release of RST_N, reach several of its
registers with different delays. On the routed logic an edge 0.1 to 0.3 ns before a rising CLK edge
can clear one state bit and miss the next, leaving no state set: READY never rises, HOLD_RST no
longer resets H, and nothing is flagged until RST_N. A synchroniser was tried (branch work on
commit 21f9862, not merged): RST_N released by a flop at the next rising edge and HOLD_RST taken by
one flop of its own, which removed the window (STA on the routed netlist: each input reaches exactly
one register). Its extra clock after HOLD_RST falls moved TRACK to 1 to 2 us after the fall, and
sequence case E (a 50 mV pulse starting as a 5 us HOLD_RST falls) then read +3.70 mV at tt against
+-1 mV, because TRACK began 1.5 us into the rise. It was not kept. Open: the datasheet requires
HOLD_RST and RST_N to change on CLK's falling edge, as every bench drives them, and the flow's SDC
times both as launched by CLK. A synchroniser that keeps the 0 to 1 us dead time (an output decode
of the weak state with the synchronised HOLD_RST low, checked for hazards on frz) is the mend.

## Operating point, power and the READY comparator

**F83. The loop's margin on the drawn core fell below 45 deg when the tail went to 10 uA.** With
the sizes of 06bedb6 (tail 10 uA, and the READY comparator's pair at W 80 L 20 on VOUT) the loop
bench on the extracted core gave 43.0 deg at tt, 45.9 at ss_cold and 38.5 at ff_hot (`signoff sim
signoff/pdh.toml loop inner --corner tt,ss_cold,ff_hot -j 2` on 640d4b0, whose circuit is that of
1d2a554), against 52.3 and 48.2
deg on the schematic at tt and ff_hot. The drawn folding nodes carry 290 fF (trim_r) and 235 fF
(trim_l) of wiring where the schematic estimates 10 fF. Trial runs at ff_hot, with the merged
extraction and the schematic netlist edited alike and not committed, showed that the folding
current is not the lever (seven sink units, 2 uA more in each branch: +0.4 deg), while a lower
crossover is: tail 8 uA +6.8 deg, 7 uA +10.7 deg, 6 uA +14.9 deg. The comparator's larger pair costs
about 5 deg through the buffer's load (pair back at W 24 L 10: 43.5 deg). Fix (823263f): the tail
at 7 uA, which gives 49.1 deg at ff_hot, 53.1 at tt and 55.6 at ss_cold on the extracted core. The
op-amp's VDDA current is twice the folding sinks less the trim DAC whatever the tail, so power did
not move (251.27 uW at tt before and after). The cost: crossover 2.9 to 3.1 MHz, the time constant
at 3 % 46 to 51 ns against the stretch row's 40 ns, a trim step of up to 0.34 mV, and the stretch
margins at 10, 3 and 1 % of the charging current at ff_hot of 44.6, 40.6 and 31.9 deg. These stretch
rows stay open.

**F84. The supply bench measured nothing.** Its `.save` and `.meas` read i(ibias) and
i(ibias_extra), and ngspice makes no such vector for a current source, so every run ended with "no
such vector" and the power rows had no value. Fix (192d643): the sources' own currents,
@ibias[current] and @ibias_extra[current]. IBIAS is fed from VDDA, so power_uw never needed them.

**F85. The clamp bias is no copy of anything.** MCB (W 0.42 L 20) hangs on the gate of MB0 (L 2)
and its comment called it a twin of MKB at about 20 nA. The operating-point bench of 823263f gives
19.5 nA at tt, 24.1 at ff_hot and 3.3 nA at ss_cold, while MKB gives 26 to 31 nA. The comment now
gives the measured range. Open: the clamp level of n56 with 3 nA at ss_cold, and the kick on H
that the clamp prevents when M5 turns on, have not been measured again.

**F86. The larger READY comparator pair costs the linearity row.** With the pair of 06bedb6
(W 80 L 20, 1600 um2 a side) the largest held minus peak over the eight amplitudes is +1.161 mV at
tt (1.0 V pulse, held 1.1 mV high; INL 0.112 mV), against +-1.0 mV (`signoff sim signoff/pdh.toml
sequence linearity --corner tt -j 2` on 6862d94, extracted core); run I read +0.50 mV. At ss_cold
and ff_hot it is +0.971 and +1.29 mV (same bench, 3f8d50c). The error
grows with the amplitude, and in trial runs at tt (schematic netlist of pdh_comp edited, not
committed) it grows with the pair's area: 0.807 mV at W 24 L 10, 0.974 mV at W 40 L 20 and 1.161
mV at W 80 L 20. Tying both pair wells to vdda made it 1.248 mV. The pair sets the threshold's
sigma, so it cannot shrink: at W 40 L 20 sigma is 1.10 mV at ff_hot (30 seeds) against the row's
0.9 mV. The standing sink at 6 uA with five-unit folding sinks gave 1.148 mV, and the 10 uA tail of
1d2a554 gave 1.19 mV, so neither is the lever. A diagnostic run at tt (the linearity deck with H saved and read
at 0.3 us after the peak, at READY and at the read; deck not committed) shows where the 1.0 V
pulse's error arises. With the large pair H rises 0.5 mV between 0.3 us after the peak and READY
(0.4 mV with the small pair), and VOUT at READY stands 3.2 mV below H against 2.2 mV with the
small pair, while the buffer's static offset at the read is 1.6 to 1.7 mV. So as VIN falls after
the peak the comparator drags VOUT down, through the gate capacitance of its (-) device whose
source and well follow the falling tail node, and the loop, which still tracks until READY,
charges H to make up for it. A fix has to keep the pair's tail from loading VOUT (a bootstrapped
well and tail, or a comparator input that is not VOUT), or lower VOUT's impedance. The cause of
the 0.3 mV that remains with the small pair against run I has not been found. Open: max_error misses at tt; the other
way to E4 that the review names, an auto-zeroed threshold in CAL, would let the pair shrink.

**F87. With the larger comparator pair the ADC's full-scale dip never settled.** On the merge of
the resized op-amp and comparator (06bedb6, 823263f) with the buffer at 22 uA (b5dbcd7), the
capture at a 1.0 V pulse read adc_settle_full_scale 500 ns at tt, the whole acquisition, and
max_error read +0.828 mV at ff_hot (`signoff sim signoff/pdh.toml capture --corner tt` and
`linearity --corner ff_hot` on commit 3bb9b90, extracted core). The comparator's (-) device, 1600
um2 on VOUT, had its well on the pair's floating tail: the ADC's dip pulled the tail and its well
capacitance down, and only the comparator's 3 uA tail brought them back, so the climb came back
into VOUT for a microsecond (the mechanism of F131, five times larger with the larger pair). A
first try put 100 kOhm in series with that device's gate, to keep its charge off VOUT; it made
everything worse, since the gate node then relaxed slowly through the resistor: adc_settle 333 to
340 ns at tt, 475 to 481 ns at full scale, max_error +1.08 to +1.24 mV at ff_hot (scratch copies,
not kept). Fix: both pair wells on vdda (9563452). The tail then carries only its junctions and
the full-scale dip settles in 151 to 158 ns at tt and ss_cold, and max_error reads +0.58 to
+0.85 mV over the three corners (`capture` and `linearity --corner tt,ss_cold,ff_hot` on 9563452). The body effect of R1's drop on M1
adds about a quarter to the threshold (9.6 mV at ss_cold with R1 at 19.5 um, against 12 mV less
4.5 sigma), so R1 went to 15.7 um: threshold 6.9, 7.8 and 6.0 mV at tt, ss_cold and ff_hot, sigma
0.84, 0.87 and 0.82 mV, 4.5-sigma range 3.2 to 10.7, 3.9 to 11.7 and 2.3 to 9.6 mV (`signoff sim
signoff/pdh.toml comparator --corner tt,ss_cold,ff_hot -j 3`, 30 seeds, 9563452, schematic).
The row still misses at ff_hot: there VOUT comes back 0.54 mV above its level before the
acquisition (0.50 mV at tt, 0.44 mV at ss_cold), a slow part that H does not share (H moves less
than 10 uV). In a copy of that run with the buffer's nodes saved (not kept), its tail and bias
node are back within 0.2 us, while its mirror node dm and the degeneration node s4 stand 1 to 2 mV
off and come back over about 2 us; the source of that slow part has not been found.

**F88. Power at typical over its 255 uW budget: three attempts.** The merged circuit of F87 draws
277.2 uW at tt (290.9 uW at IBIAS +5 %, `signoff sim signoff/pdh.toml supply --corner tt` on
3bb9b90), over the 255 uW that leaves 15 % to the specification's 300 uW. The buffer's 22 uA tail
(F131) costs 26 uW; every cut tried
costs the largest held minus peak (max_error, +-1.0 mV), whose worst case is the 1.0 V pulse at
ff_hot. Scratch copies of the merge, not kept, each with the pair wells of F87 on vdda unless
said, extracted core:
(1) folding sinks 8 uA (M3a, M3b W 8 nf 4) and boosts 2 uA (MGM, MGL W 4 nf 2): 236.7 uW, loop
margin 59.7 and 55.6 deg at tt and ff_hot (run with the wells on the tail), but max_error +0.91
and +1.02 mV at tt and ff_hot (+1.00 mV at ff_hot with the wells on the tail);
(2) buffer tail back to 15.5 uA (MB1 W 31), with and without the boost cut: 251.2 and 238.0 uW,
but max_error +1.35 and +1.40 mV at ff_hot, adc_settle 441 and 443 ns at ff_hot, and the loop's
margin at 10 % 44 deg there;
(3) buffer tail 19 uA (MB1 W 40) with the boost cut: 251.7 uW, max_error +1.08 mV at ff_hot and
the full-scale dip not settled at ff_hot.
The circuit is kept as merged, and power_budget stays open with its best figure. What the
folding branch's current does to the error (the slew of X that turns M5 off at the peak) points to
a lever that costs no current: a smaller swing of X for the same charging current.

**F89. At the 22 uA tail the buffer's mirror left saturation at the baseline.** The model bench
measured the buffer's VOUT - H with VOUT at VBL as 7.71, 7.33 and 7.86 mV at tt, ss_cold and
ff_hot (run K; 5.83 to 5.87 mV in run I). R3 and R4 had been sized for the 14.5 uA tail: with
22 uA their drop rose from 0.10 to 0.16 V, and M4 was left about 0.14 V at out = 0.3 V. Fix:
R3 and each R4 unit at 22 um (e647db8), 0.10 V again: 6.44, 6.18 and 6.60 mV
(`signoff sim signoff/pdh.toml model --corner tt,ss_cold,ff_hot -j 3` on e647db8, extracted
core), buffer
margin 64.6 to 64.8 deg at the three corners (buffer bench, schematic).

**F90. The model gave a false READY at power-up.** In run K the model bench stopped at tt and ff_hot:
"capture not completed: ready_ok 1 on transistors, 0 in the model". The model's capture bench
left VIN at 0 V for its first time step while VOUT started at the buffer's offset, so wherever
that offset exceeded the comparator's threshold (7.71 against 6.77 mV at tt, 7.86 against 5.79 mV
at ff_hot; 7.33 against 7.67 mV at ss_cold, which passed) ready_raw rose for one comparator delay,
before the first clock had reset the logic, and the bench took that as READY before the peak. No
transistor run sees it: there VIN stands at the baseline from the start. Fix: the model's benches
start VIN at the baseline; model_match then reads -0.062 to +0.026 mV at the three corners (same
command on e9549cf, extracted core).

**F91. CAL's rounding picked the second-nearest code on two dice of 30.** Run K's pedestal bench
read pedestal_code_error -1 at tt sample 7 (code 88 at -0.186 mV, code 87 at +0.169 mV) and +1 at
ff_hot sample 10 (code 59 at +0.181 mV, code 60 at -0.148 mV); run I had none in 30. Both are near
ties, 0.017 and 0.033 mV apart. Two causes can make them, and these runs do not tell which did.
The bench reads each code's pedestal at one instant in TRACK, on VOUT's cycle of about 0.1 mV at
the baseline (F40, F80), so a tie closer than the cycle can read either way. And the eighth
decision adds half of a nominal unit, so it rounds at the middle of a step only where that step is
nominal: these steps read 0.355 and 0.329 mV against nominal 0.30 and 0.32 mV, and a step with DNL
moves its middle by half the DNL. The step at the input grew by about a quarter since run I (0.229
to 0.30 mV at tt) when the op-amp's tail went from 10 to 7 uA (F83), and both the DNL in mV and the
band of such ties grew with it. Not mended; the row stays open with its figure. A DAC step brought
back to about 0.23 mV (the unit current cut by a quarter, the range still 14 mV, 4.7 sigma of the
offset) would narrow the band by a quarter, and the pedestal's cycle (pedestal_settled) is the
other half of the work.

**F92. The model bench could not open the logic in a clone whose path has capitals.** Run L
(`.ci/run` on a clean clone of 1ef5132 in a folder named with a capital letter) stopped the model
bench at every corner: its transistor capture ran with no logic ("Unable to open input file",
trim code 0, no READY, held 20 mV high), and only the measure of READY's time failed after it.
The bench wrote the co-simulation's build into its deck by its absolute path, and ngspice folds a
deck's text to lower case, quotes included; signoff's own benches pass a relative name. Fix: the
bench copies the build beside its decks and names it from there, and a co-simulation that cannot
open its build voids the run at once; both have short tests, one of them in a folder with capitals.

## Redrawn schematics

**F120. Removing bias units shorted the unit gates to vssa.** The op-amp's and the buffer's
outputs of pdh_bias went from five units to two, and the drawing was closed up by moving every
later group left. The first edit ended the gate line of node a on the source wire of the last
kept unit, and xschem joins a wire whose end lies on another wire, so a and vssa became one net
(every unit of pdh_bias then had its gate on vssa). netgen against the source branch's netlist
gives 13 nets instead of 14 and no match. Fix: the cut is made in the empty column after the last
kept unit, each bus ends on its last device, and the cell matches the source branch's netlist.

**F121. The op-amp's bias text kept 5 uA after pdh_bias went to 2 uA.** The resize of 25b4da2
(branch analog) set pdh_bias's op-amp output to two units and MB0 to W 4 nf 2, but left the text
beside MB0 at 5 uA. The drawing here gives 2 uA, which is one 1 uA unit per 2 um finger as before.
The current figures beside the folding sinks (14.6 uA) and the standing sink (4 uA) were not
restated there either; they are kept and have not been checked.

**F100. The synchroniser that keeps the dead time.** The mend of F82. RST_N is released by one
register (asynchronous assertion, release at CLK's rise) and HOLD_RST is taken by one register,
hold_q, which alone feeds the sequencer. The extra clock of F82 is avoided in three places. The
clock in which the synchroniser releases the sequencer is the first decision's preset clock (WAIT
now asserts preset), so CAL keeps its 38 clocks. TRACK is entered one clock after WEAK whatever
HOLD_RST does, and opens (frz low) in the clock in which hold_q falls, so TRACK still begins 0 to
1 us after HOLD_RST falls. A HOLD_RST seen in TRACK counts its sampling clock as the first of the
strong reset, which has followed HOLD_RST from its rise, so the taper ends on the same clock as
before. frz is an OR of registers and hold_rst, and the state steps that keep it low change one
bit, so it cannot glitch in TRACK. The state has a fixed binary encoding, the four states of the
reset loop a Gray cycle, kept through synthesis by fsm_encoding "none" (the routed netlist has
three state registers, state_q[2:0]); the two unused codes end in CAL_ERR. Sequence case E reads
-0.07, -0.04 and -0.12 mV at tt, ss_cold and ff_hot (schematic, `signoff sim signoff/pdh.toml
sequence --corner ...`, RTL of commit 82cae41), against +3.70 mV for the synchroniser of F82.

**F101. The removal check of the new reset synchroniser missed hold at ff_n40C_1v95.** The first
flow run of F100 gave a hold slack of -0.069 ns: the synchroniser's output reaches 26 reset pins,
and the flow's hold repair, with a margin of 0.1 ns, left the removal check of round_q 69 ps short
after routing. With the hold margin raised to 0.2 ns (flow/config.mk) the routed hold slack is
+0.174 ns.

**F102. The rounding answer was taken by eight registers.** cal_cmp fed trim[6:0] and span_q
through the increment, so a comparator that changes at the rounding decision edge could leave some
bits with one answer and the rest with the other (code 63 becoming 127 with CAL_DONE). cal_cmp is
now taken at the rounding decision by round_q alone, and the increment and span_q follow in the
first clock of the strong reset, which needs NRST >= 2. The CAL length is unchanged. An edge
sweep of cal_cmp across the decision edge in 0.05 ns steps (benches/pdh_cal_edges_tb.sv) on the
old RTL's Yosys netlist with SDF gave 34 split decisions of 162 at ss_n40C_1v60 and 7 at
ff_n40C_1v95 (no wiring in that SDF), and 0 at both on the routed netlist of F100. The seven bit
decisions take cal_cmp into one register each; the sweep of bit 3 finds no split on either netlist.

**F103. The logic bench passed broken logic.** Normal CAL accepted any code within a step, and
rst, wk and preset were never observed, so five slips (rounding removed, trim_half held at 0, TRACK
entered without waiting for HOLD_RST to fall, the strong leg no longer following HOLD_RST at once,
preset never pulsing) each gave 0 failures. The bench now checks the exact code at four offsets a
quarter step either side of the half codes 50.5 and 80.5, counts one preset pulse of one clock a
decision, and checks rst, wk and frz around a HOLD_RST that rises and falls between edges. Each
slip is a mutant in tests/mutants, run by `make logic-mutants`.

**F104. READY's paths were not timed.** The READY latch had no clock in the SDC, so the flow
reported its register unclocked and the ready endpoint unconstrained. ready_raw is now a clock of
its own, asynchronous to CLK; every path into READY and the latch's clear pin is held within
10 ns of logic (set_max_delay, with OpenSTA's preset and clear arcs enabled so that the clear is
timed through the register); the asynchronous inputs keep their path lengths timed but have no
hold or removal check. The race of the clear against the arm after CAL is sequenced: the clear is
released on entry to WEAK, a clock before armed_q can rise. flow/report.tcl fails on any
unconstrained endpoint or unclocked register (OpenSTA's check_setup).

**F105. The model's sweeps read the pedestal at a stale TRACK entry.** model/sweep.py took TRACK at
66 us, left from K = 5, so the pedestal was read 18.5 us into TRACK and the first pulse came 13.5 us
into it, and the records named `make model-calibration` whatever ran them. The script now takes
K, NRST and NTAPER from the RTL (benches/pdh_cal_counts.sv), places TRACK at 57.5 us, reads the
pedestal 10 us and starts the first pulse 5 us into TRACK, and stamps the real command line, the
commit and each parameter file with its hash.

## The ADC's switched input and the held value's noise

**F130. READY's power-up glitch was taken for the peak in the capture bench.** At ff_hot READY
rises for about 1 ns at 0.55 us, while VDDD ramps and before RST_N is released. The capture bench
found READY's first rise there, so the ADC's acquisition window it measured lay 64 us before the
real one, VOUT was not within 0.5 mV of its value, and the settling measure found nothing. The
counter that times the ADC's switch also ran during the glitch (about 1 ns of 1 us, so the real
acquisition moved by 1 ns). Fix: READY's rise, the input's freeze and the counter are taken from
CAL's end only. The held value and the other rows did not depend on it.

**F131. A full-scale value took 313 ns to settle after the ADC's capacitor connected.** With the
buffer's tail at 15.5 uA (MB1 W 31, Cl 1.5 pF) the 0.5 V capture met its 300 ns (200 to 231 ns),
but a copy of the capture deck at a 1.0 V pulse read 313 ns at tt (the circuit of commit 789a461,
extracted core, copy not kept). VOUT slews back in about 130 ns, the time the tail needs to return the ADC's
2 pC, and then overshoots by about 3 mV and comes back within 0.5 mV only 180 ns later. The
overshoot is the comparator's: its VOUT-side input device has its bulk on the pair's tail, so the
0.5 V dip pulls that tail down through the gate-to-bulk capacitance, and the tail, fed by the
comparator's own small bias, takes about 100 ns to climb back and pulls VOUT up as it does. A bench
of the buffer with pdh_bias and pdh_comp (scratch, not kept) read 308 ns at tt and 390 ns at
ff_hot, and 194 ns at tt with the comparator replaced by its 0.2 pF; the comparator's VIN from 0.3
to 0.82 V made no difference, and feeding the comparator or the buffer from an ideal bias none.
Fix: MB1 W 48 (tail 22 uA), so the dip is returned in about 90 ns and the faster follower absorbs
more of the comparator's charge: 267.6 ns at tt and 280.1 ns at ff_hot at the 1.0 V pulse (row
adc_settle_full_scale). It costs 7.9 uA, so the capture's power at tt rose from 262.8 to 288.7 uW.
A comparator whose VOUT-side device does not carry its floating tail on its bulk would let the
buffer's current come back down.

**F132. A larger load capacitor on the buffer cost the main loop its margin.** Cl of 5 pF (a
50 x 50 um MIM) made the ADC's dip a third of VOUT's height instead of a half and settled a
full-scale value in 239 to 244 ns at every corner in the scratch bench of F131, but the follower's
crossover fell to 6.7 MHz, and the main loop, which closes through the buffer in TRACK, read 34.3
deg at ff_hot against 45 (loop bench). Even the buffer as it was, with Cl 1.5 pF and a 15.5 uA
tail, left the main loop 44.8 deg at ff_hot on commit 789a461 (run I had 50.9 deg, before the
op-amp's and the buffer's resize of 25b4da2). Fix: Cl kept at 1.5 pF and the tail raised to 22 uA (F131), which
brings the follower's crossover to 23 MHz and the main loop to 52.2 deg at ff_hot. The buffer's
own margin falls to 61.4 to 61.5 deg, close to its 60 deg.

## The READY comparator's charge on VOUT

**F133. A full-scale pulse was sampled up to 1.18 mV above its peak.** The capture bench read the
ADC's sample of a 0.5 V pulse at one acquisition time only, and against VIN at the pin. With a 1.0
V pulse, the sample taken at the end of a 0.5 us acquisition starting 1, 1.6 or 4 us after READY,
less the shaper's own peak, read +0.92, +1.03 and +0.92 mV at tt, +0.76, +0.79 and +0.70 mV at
ss_cold and +1.09, +1.18 and +1.14 mV at ff_hot (`signoff sim signoff/pdh.toml capture --corner
tt,ss_cold,ff_hot --at amp=1.0 --at tacq=1u,1.6u,4u` on 426a9bf with the new row's bench). A copy of
the ff_hot deck with a 0 V source in series with the comparator's VOUT input (not kept) shows the
current that the comparator's (-) device, 1600 um2 of gate on VOUT, draws as its gate charge
changes. It rises from +89 nA at the peak to +300 nA at READY while the pair's split shifts, and
the loop, still closed, charges H to make up for the drop on VOUT. After READY the 5T first stage
forces equal currents with the VIN-side device in triode, so VIN's falling tail pulls the pair's
tail node through that device's whole gate capacitance. M2's gate charge follows, and -25 to -70
nA flow back into VOUT before the ADC acquires and -230 nA after the ADC's dip, while the tail and
the mirror node climb back over about 2 us. Through the buffer's output resistance of about 2 kOhm
these currents leave VOUT 0.5 to 0.7 mV above the value that the loop set at the peak.

Attempts, each in copies of the capture deck at a 1.0 V pulse with only pdh_comp's netlist
replaced (scratch folders, not kept), figures at ff_hot for acquisitions 1, 1.6 and 4 us after
READY:
(1) the mirror's diode moved to the VIN side, with one more inverter for the polarity, so that the
pair is free after the trip: +0.83, +0.95 and +1.01 mV. The slow part after the ADC's dip went
(14 nA into VOUT 0.4 us after the acquisition, against -230 nA), but M2 now sat in triode while
tracking, and the swing of its drain fed 230 to 590 nA into VOUT between the peak and READY;
(2) the same with a pair of the same area at W 320 L 5: +0.74 and +0.86 mV at 1 and 4 us, with
1.0 uA into VOUT between the peak and READY;
(3) a flipped-voltage-follower tail that holds M2 at a fixed current, Vsg and Vsb (its well on its
source), folded through a PMOS mirror of ratio 4 into a shunt that feeds the tail: +0.19 to +0.59
mV at the three corners, but M2's current then depended on that small mirror's ratio, and the
threshold's sigma over 30 seeds was 4.2 and 3.9 mV at ss_cold and ff_hot against 0.9 mV.
A breakdown of the threshold's sigma by device (a 0 V source in each gate, set to 1 mV in turn,
times the kit's threshold sigma) gave the mirror M3 and M4 0.57 mV, the pair 0.42 mV, and the tail
and its bias 0.17 mV at ss_cold (sum 0.73 mV against 0.87 mV over the 30 seeds).

Fix: a diode-connected clamp MC (W 2 L 20) on the first stage's output o1 holds it about 0.2 V
below the tail once VIN has settled after the trip, so M1 takes the whole tail, and M2 turns off
as the tail node falls with VIN. At ff_hot the current into the comparator's VOUT input at the end
of the acquisition fell from -185 and -217 nA to +51, +15 and +1 nA. Until VIN's tail is nearly
back at the baseline, about 4 us after READY, M2's gate charge still follows the tail and pulls
on VOUT: at tt and 70 C, 163 nA at READY + 1 us and 1.2 nA at + 4 us, while VOUT rises by 0.57 mV
(run S and copies of its deck, in the runs made by hand). M5 (W 4 L 1)
mirrors the clamp 40 times, so the second stage trips once I1 exceeds I2 by 25 nA. C1, about 1.8
pF of MIM from the tail to vdda, slows the tail between the peak and the trip, which cut the
current at the peak from +73 to -7 nA and the ff_hot error by 0.17 mV. With these alone (08ea73f, R1
13.8 um) `signoff run signoff/pdh.toml -j 6` on that commit's tree (run O, not a clean clone) read
the full-scale sample at +0.08 to +0.36 mV at every corner, but the threshold's mean at ss_cold had risen to 8.19 mV and
comparator_high_end missed (0.234 against 0.2222). The mirror is therefore two W 8 L 20 units in
series a side, which takes its share of the sigma from 0.57 to about 0.3 mV, and R1 is 14.8 um to
centre the threshold (e139f3a).

Run P (`.ci/run` on a clean clone of e139f3a) reads the full-scale sample at +0.13, +0.21 and
+0.26 mV at tt, +0.09, +0.14 and +0.17 mV at ss_cold and +0.16, +0.29 and +0.36 mV at ff_hot for
acquisitions 1, 1.6 and 4 us after READY (row function_full_scale), and the full-scale dip now
settles in 132 to 160 ns at every corner (adc_settle_full_scale, which was open at ff_hot). The
threshold's sigma is 0.76 and 0.71 mV at ss_cold and ff_hot, its 4.5-sigma range 4.7 to 11.5 and
2.6 to 9.0 mV, and READY comes 3.6 to 3.7 us after a 15 mV peak with the threshold at 12 mV. Two
costs are left open. The held value of mid-range pulses now lies slightly below the peak (-0.18
to -0.30 mV at 450 and 600 mV), so the INL rose from 0.07 to 0.20 to 0.25 mV while the largest
error fell from +0.86 to -0.30 mV. And the model, whose loop parameters still predict a positive
error that grows with the amplitude, now reads 0.46 to 0.75 mV above the transistors at 0.5 V
(model_match, against 1.0 mV; -0.06 to +0.03 mV before) and +0.57 to +0.94 mV at 1.0 V in its
linearity record, where the transistors read +0.05 to +0.11 mV: the error that the model's
turn-off term had matched was largely the comparator's, and no model term has replaced it yet.
