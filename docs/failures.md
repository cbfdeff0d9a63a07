# Design failures

Each failure met while designing, with its cause and fix. Runs are schematic unless they say
otherwise; scratch decks are not kept.

## Issue 2: first cut of the whole circuit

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
the loop its gain error is corrected, only its speed counts. Fix: a single-stage follower (issue
work in progress at the time of writing; see the review table for the figure).

**F8. ngspice's trapezoidal integration mis-clocked the logic's flip-flops.** The kit's cell netlists
carry no parasitic capacitance; with the default method the clock-in-bit counter failed to clear
and CAL_DONE never rose. Fix: `.option method=gear` in the whole-circuit benches.

**F9. A measure that referred to another measure's time.** `find ... at=t_calx` is not accepted by
ngspice (undefined parameter at parse time); the capture run died. Fix: `find ... when ...`.
