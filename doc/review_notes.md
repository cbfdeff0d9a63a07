# Design-review findings and where they stand

The plan's design review (R1 to R8) and the second review of the plan (issue 4, cases 1 to 5), each
with the bench or run that answers it, its figure, and its status as of issue 2. Figures are
schematic, from `signoff sim signoff/pdh.toml BENCH --corner tt` unless the row says otherwise.

Run A: `signoff run signoff/pdh.toml` of commit "Trim step 0.3 mV ..." (all rows, tt, ss_cold, ff_hot,
30 pedestal samples), 11 min 43 s on 8 cores, 87 core-minutes, schematic. Run B: the same after the
trim DAC was rebuilt of identical units (failures F14), 30 min 34 s, 220 core-minutes: its figures
replace run A's where the row says run B. Single runs: `signoff sim
signoff/pdh.toml BENCH --corner tt` (schematic), named where used.

| # | finding | bench or run | figure (schematic) | status |
|---|---|---|---|---|
| R1 | CAL cannot resolve its last bits | capture (CAL converges), pedestal (code), and two tests not built: the static check of codes c-1, c, c+1 and the decision-time run | capture run A: CAL_DONE high, code 73 (tt), 81 (ss_cold), 80 (ff_hot); pedestal run A: bits 1 and 0 read 0 in all 29 finished samples, from a DAC that was not binary; run B: codes end on odd values too | fix built (X preset to the replica's trip level, Cc on the pinned folding node, not on X); DAC fixed (failures F14); the two tests pending |
| R2 | open-loop M5 overpowers reset in CAL | capture: H - VBL at CAL exit, READY over 5 us of baseline; pedestal: READY over baseline under mismatch | H - VBL at CAL exit -20.0 mV (tt, run A: H sits on VRST); function_ready 1 at tt; pedestal_ready_quiet (run B) 0 in 1 of 28 finished samples | fix built (M5 clamped in CAL and HOLD, CAL exits through 4 clocks of RESET); READY over baseline under mismatch open (pending) |
| R3 | positive buffer offset escapes the loop; X at a rail after reset | capture: V(X) at TRACK entry; pedestal: VOUT - H beside the pedestal | V(X) at TRACK 2.35 V (tt), 1.90 (ss_cold), 2.81 (ff_hot), run A, in M5's range; VOUT - H +0.6 to +8.3 mV (tt samples) with the pedestal inside the loop | fix built (RESET against the reset switch to VRST = VBL - 20 mV, and a 2 nA keep-alive sink in TRACK); the 15 mV pulse 2 us after HOLD_RST not yet in the sequence bench (pending) |
| R4 | Miller compensation on X loses the loop near the peak | loop (break at the op-amp's (-) input): 100%, 10%, 1% and RESET | pm_deg 52.3 to 59.5 deg (met); 10%: 30 to 38; 1%: 16 to 41; RESET: 36 to 45 (stretch rows, missed) | fix built (indirect Miller from H into a regulated folding node, X near 30 fF); low-current margins open (stretch) |
| R5 | a wide output device kicks H when the loop opens | capture: step on H in the 200 ns after the peak | +1.2 to +1.4 mV (run A), mostly M5's turn-off overshoot (failures F11), which the CAL pre-compensation takes out | fix built (fixed-gate cascode M6, M5 W=1 L=0.5); Cgd of M5 and M6 from .op not printed (pending) |
| R6 | reset mid-tail, second pulse before reset | sequence (tt) | second pulse 0.5 us after READY: -0.09 mV (met); READY latched: 1 (met); 50 mV 8 us after 1.0 V: -0.49 mV (met); HOLD_RST released mid-rise: -7.1 mV (missed; -10.5 in run B) | fix built (READY latched in the logic, input frozen from READY, amplitudes not in rising order); mid-rise release open (pending) |
| R7 | power-up order | logic bench with cal_cmp stuck (not built); power-up runs in both orders (not run) | benches release RST_N 2 us after the supplies and IBIAS; CAL_ERR when the code ends at 0 or 127 (RTL, Icarus scratch checks of the logic helper, not kept) | fix built in the RTL; tests pending |
| R8 | the benches do not fit CI | run A; single runs | capture at tt: 57 s alone (co-simulated logic; 7.5 min with the logic as kit cells, which also mis-clocked); one pedestal sample at tt: 1 min 41 s (run A, 8 in parallel); whole signoff run 11 min 43 s, 87 core-minutes. After the DAC of 309 unit devices (run B): capture at tt 4.2 min and one pedestal sample 7.2 min with 8 in parallel, whole run 30 min 34 s, 220 core-minutes: over the plan's 3 minutes a run | fall-back applied (RTL in d_cosim with kit buffers at the boundary, failures F10); the run time of run B is over the ceiling again and pending |
| case 1 | leakage creeps H up until READY fires | capture, droop | keep-alive 2 nA sink in TRACK; droop at 70 C, window from 4.5 us after the peak: -2.6 (tt), +1.6 (ss_cold), +1.7 uV/us (ff_hot), single runs `signoff sim ... droop` after run A (run A's window began before a 15 mV pulse's READY and read +15 to +25) | fix built; no row of the leakage's sign yet (pending) |
| case 2 | trim no longer cancels after a temperature change | none yet | none | not built yet (pending) |
| case 3 | the compensation loop through the buffer is not covered | loop | Cc taken from H: the buffer is outside the compensation loop | already handled by the change of Cc's source; the inner loop's own margin is not printed (pending) |
| case 4 | the reset switch cannot release quietly and clear 1 V fast | sequence (tt) | 50 mV pulse 8 us after a 1.0 V peak with a 1 us HOLD_RST: -0.49 mV; mid-rise release: -7.1 mV | still open: the 1 us case at tt only, and the mid-rise release missed (pending) |
| case 5 | an error proportional to amplitude passes the INL row | linearity: max_error_mv, project row at every corner | INL 0.12 to 0.49 mV; max_error -0.56 to +0.94 mV (run B) | fixed: row met |
