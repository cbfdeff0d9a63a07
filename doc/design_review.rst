Design review findings
======================

Every fault found in the plan (R1 to R8), in the second review of the plan (cases 1 to 5), in the
review of the first cut (C1 to C8), in the review of revision 2 (D1 to D5) and in the review of the
drawn core, the logic and the model (E1 to E14) and in the review of revision 3 (G1 to G5, a
plan not built yet), with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it today.

"Run K" is `signoff run signoff/pdh.toml -j 8` on commit a80ab8b, the repairs of E1 to E14 merged:
the drawn core's merged extraction in every whole-circuit bench, tt, ss_cold and ff_hot, 10
mismatch samples a corner for the pedestal rows and 30 seeds for the comparator's, the model, logic
and flow benches and the faults (17 min 34 s on 8 cores, 96 core-minutes). It ended SIGNOFF FAIL:
the model bench stopped at tt and ff_hot (F90, mended in e9549cf), which also left the fault
trim_msb_swapped with nothing to catch; behind that stop, the buffer's VOUT - H at VBL had grown to
7.7 mV (F89, mended in e647db8); and power_budget, adc_settle_full_scale at ff_hot and
pedestal_code_error missed (F87, F88, F91), which now stand in the pending list.
"Run L" is `.ci/run` on a clean clone of commit 1ef5132, the circuit as it stands (19 min 29 s on
8 cores, 100 core-minutes): the same rows met and missed as in run K (pedestal_code_error 1 of 30
there against 2), buffer margin 64.7 to 64.9 deg after F89, and SIGNOFF FAIL only because the model bench could not open the logic in a clone
whose path has capitals (F92, mended in b19c7a1). Figures of the E rows are from run K unless a row
says otherwise. "Run P" is `.ci/run` on a clean clone of commit e139f3a, after the READY
comparator's clamp (F133; 28 min 8 s on 8 cores, 134 core-minutes): SIGNOFF OPEN, every failure
pending, faults 3 of 3, pdh_core SIGNOFF PASS. "Run I" is `.ci/run` (`make
test`) on a clean clone of commit 9394c77, the circuit before these repairs (10 min 40 s on 8
cores); it reads the pedestal 60 us after CAL_DONE (F80). "Run H" is `signoff run signoff/pdh.toml
-j 6` on commit b82553e, which read it at 28 us. "Run F" is the same command on the schematic core,
commit 6df8234, before the top mirror's resize (F78). Rows R1 to D5 keep the figures of runs H and
I. Single runs are `signoff sim signoff/pdh.toml BENCH --corner CORNER`. Runs made by hand outside
CI are in doc/runs.md and doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 20 18

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status (runs H and I, extracted core)
   * - R1
     - CAL at 1 MHz with X left at a rail after each decision and Cc on X: the last bits follow X's
       history and the code ends steps off
     - high
     - Cc on the regulated folding node, not on X; X and the sense node preset at each bit's first
       clock; K = 4 from the decision time (K = 5 until commit 212fc45); an eighth decision at the
       found code with a half unit of the DAC steered rounds the code to the nearest
     - pedestal_code_error (static check of c - 1, c, c + 1 on the same die); decision deck
     - code_error 0 of 30 in run I with the read 60 us after CAL (12 of 30 in run H, read on the
       slope after CAL, F80; 5 of 30 in run F); decision time 1.64 us worst before the loop redesign, 0.07 us after it
       (doc/runs.md)
   * - R2
     - open-loop M5 overpowers the reset switch in CAL; READY with no pulse
     - high
     - M5's gate clamped in CAL and HOLD; CAL leaves through the strong leg, the taper and a dead
       clock
     - capture h_minus_vbl_calx_mv and function_ready; pedestal_ready_quiet
     - met: READY quiet in 30 of 30 samples
   * - R3
     - a positive buffer offset leaves M5 off at baseline; X at a rail after reset loses a 15 mV
       pulse
     - high
     - RESET closes the loop against the switch to VRST = VBL - 20 mV; keep-alive sink in TRACK
     - capture x_track_v; seq_small_after_reset
     - met: 15 mV pulse 2 us after HOLD_RST held within -0.14 to -0.10 mV
   * - R4
     - Miller compensation on X loses the loop near the peak
     - high
     - indirect Miller from H into the folding node
     - loop: phase_margin and the 10 %, 3 %, 1 %, RESET rows; max_error
     - phase_margin 50.9 to 59.1 deg (met); 10 % and RESET 45.6 deg or more (met, stretch); 3 %
       41.0 and 1 % 30.9 deg at ff_hot (stretch missed; 56.7 deg or more on the schematic in run F),
       with a standing sink on M5 (F53)
   * - R5
     - a wide output device kicks H when the loop opens
     - medium
     - fixed-gate cascode M6, M5 W = 2 L = 1
     - capture h_step_mv; inner (Cgd from .op)
     - step on H 0.44 to 0.55 mV in the 200 ns after the peak (run F); Cgd of M5 and M6 0.42 to 0.45 fF
       each (inner bench, single runs on 6bff7c9, whose op-amp is that of 239ae5c)
   * - R6
     - reset mid-tail holds a ghost peak; a second pulse before reset moves H
     - high
     - READY latched in the logic, input frozen from READY until TRACK, release at least 7 us
       after a full-scale peak, amplitudes not in rising order
     - sequence rows at every corner
     - second pulse, READY latch and TRACK mid-rise met (READY armed a clock into TRACK, F41,
       F42); HOLD_RST of 1.7 us released before the peak missed, a case outside the datasheet
       (pending, F43)
   * - R7
     - logic up before VDDA: CAL on a dead comparator ends at a rail with CAL_DONE
     - high
     - RST_N released 20 us after the supplies and IBIAS; CAL_ERR when the search saw one answer
     - powerup deck in both orders (by hand); logic bench with cal_cmp stuck at 0 and at 1
     - doc/runs.md; logic_bench met (0 failures in eight cases, CAL_ERR and no CAL_DONE with
       cal_cmp stuck)
   * - R8
     - whole-circuit runs do not fit CI
     - medium
     - RTL in d_cosim with kit buffers at the boundary; one device a DAC bit; CAL at K = 4 since
       commit 212fc45, so TRACK comes 38 clocks after RST_N instead of 46
     - run times
     - capture 47 to 52 s alone at the three corners on the extracted core; run H 9 min 40 s on
       6 cores, 53 core-minutes
   * - case 1
     - upward leakage at baseline integrates until READY fires
     - high
     - keep-alive sink of 0.4 to 0.6 nA in TRACK, above the leakage at 70 C
     - leak_downward; core_h_leak on the extracted core; pedestal_ready_quiet
     - met: 337 to 451 pA out of H with M5 clamped; the core alone +6.9 to +8.5 pA in HOLD
   * - case 2
     - a trim found cold no longer cancels hot
     - medium
     - the README's rule for rerunning CAL, from the measured shift
     - temperature_shift (DC, 30 samples)
     - -1.18 to +0.96 mV from -20 to 70 C (-1.85 to +1.98 in run F, -0.56 to +0.53 before the
       loop redesign): CAL after a change of more than 20 C
   * - case 3
     - the compensation loop through the buffer is not covered
     - medium
     - Cc from H, so the buffer is outside that loop; the local loop gets its own row
     - inner_phase_margin
     - met: 48.2 deg or more at 100 to 1 % on the op-amp's cell with the extracted wiring, after
       the flat-gain boost (F45, F51)
   * - case 4
     - the reset switch cannot release quietly and clear 1 V fast
     - high
     - strong and weak legs, the taper inside a HOLD_RST of at least 5 us, no gate RC
     - seq_after_large at every corner; handover rows
     - met: -0.12 to -0.04 mV; 1.1 to 2.5 nA and -0.92 to +0.94 fC at the hand-over (F60, F62)
   * - case 5
     - a gain error passes the INL row
     - medium
     - max_error row beside the INL
     - linearity
     - INL 0.047 to 0.075 mV, max_error +0.34 to +0.61 mV (met)
   * - C1
     - gain at X too low, so the offset CAL nulls differs from the one TRACK settles at
     - high
     - every X-side device saturated over X's range; replica trips at the keep-alive current; the
       CAL-only current removed; the top mirror's triode that made +6 mV of systematic offset found
       (F18)
     - calpoint; pedestal
     - met: 0.0001 to 0.0004 mV; pedestal -0.11 to +0.12 mV over 30 samples in run I (stretch 0.5
       met)
   * - C2
     - the untrimmed copy ran at half bias and the pedestal was read before the loop settled
     - high
     - the untrimmed value read on the same die at code 64; the slope at the read printed
     - pedestal_untrimmed; pedestal_settled
     - untrimmed -6.1 to +3.1 mV (-6.8 to +14.0 in run F, before F78); read 60 us after CAL
       (F80); slope missed in 23 of 30 samples in the baseline cycle (pending, F40; 18 of 30 in run F)
   * - C3
     - releasing the reset switch at 0.8 uA puts 3.5 mV on H; the slow gate RC drained H
     - high
     - two-leg switch with no gate RC, taper, TRACK after the weak leg opens
     - handover_current, handover_charge; sequence cases
     - met (see case 4)
   * - C4
     - 309 unit instances made every run slow; unit sigma near 9 %
     - medium
     - one device a bit with mult = m; units of 20 um2 for a mid-scale DNL sigma near 0.3 LSB
     - trimdac; pedestal_code_error
     - met: bit errors 1.11 to 1.16 %, half unit within 0.011 LSB; 28 devices, one a bit; the unit's
       sigma is 4.7 %, so the mid-scale DNL sigma is 0.61 LSB (F69); the range of 63 steps covers
       4.7 sigma or more of the input offset after the top mirror's resize (F78, doc/runs.md)
   * - C5
     - runs die in the co-simulation with a time reversal
     - high
     - cause found (F17); logic outputs delayed by the benches' largest step
     - every whole-circuit run
     - no run of runs F and H died; one try of a res_xhigh_po weak leg gave a non-physical H (F61)
   * - C6
     - the linearity bench read small pulses in TRACK
     - medium
     - each value read 1 us after its own READY
     - linearity, sequence
     - met: reads 2.1 to 2.3 us before each window closes
   * - C7
     - the keep-alive sink costs the small pulses
     - medium
     - sink of 0.4 to 0.6 nA, under the 0.86 nA budget
     - max_error at 15 mV; leak_downward
     - max_error met at every corner
   * - C8
     - low margin at low current, and Cc is not the cure
     - high
     - standing 4 uA sink on M5's drain, so gm5 varies by less than 2 (F53); flat-gain boost
       (F51); g5 and n56 routed locally (F44, F58)
     - loop rows; max_error
     - phase_margin and 10 % met; 3 % and 1 % missed at ff_hot on the extracted core (stretch,
       41.0 and 30.9 deg), met on the schematic in run F
   * - D1
     - a replica at the keep-alive current decides too slowly
     - high
     - X preset to a trip diode and the first sense inverter auto-zeroed; the replica and the trip
       diode at the standing current after the loop redesign
     - decision deck
     - 1.64 us worst at ff_hot before the redesign, so K = 5 at 1 MHz and CAL of eight decisions
       in 40 us; 0.07 us worst after it (0.14 to 0.15 us on the drawn core, F71), so K = 4 since
       commit 212fc45: eight decisions in 32 us, TRACK 38 clocks after RST_N (the review's K <= 4
       met)
   * - D2
     - the taper and dead time need a clock the plan let stop
     - high
     - CLK must run from HOLD_RST's rise until one clock into TRACK; the benches give it for the
       whole run
     - sequence, capture
     - met with the clock running; the logic bench stops CLK after CAL and in HOLD (0 failures)
   * - D3
     - the lag budget was wrong by 2x
     - medium
     - tau taken at 3 % and printed
     - loop_tau_3pct; max_error
     - tau 35.7 to 41.4 ns (missed at ss_cold by 1.4 ns, stretch)
   * - D4
     - the hand-over budget was wrong by 10x
     - high
     - taper to 8 nA through 2.5 MOhm before the weak leg opens
     - handover rows
     - met
   * - D5
     - CI time on the extracted core
     - medium
     - shorter runs (one device a DAC bit)
     - run times
     - met: the sign-off runs the merged extraction (F77); a capture run alone takes 47 to 52 s;
       two pedestal samples of run G ended CAL at code 127, a die beyond the trim range (F78)
   * - E1
     - the buffer stable and settled only with the ADC's 2 pF always on VOUT: 47.5 to 49.7 deg
       with the inputs' 0.3 pF alone; a 2 pF preset to VBL connected 1.14 us after READY of a 1.0 V
       peak leaves VOUT 6.6 to 6.9 mV off, within 0.5 mV only after 404 to 433 ns
     - high
     - the capture bench switches the ADC's 2 pF (preset to VBL, through 500 Ohm, from 1 us
       after READY for 0.5 us) and reads the value sampled on it; the other whole-circuit benches
       keep the static 2 pF; the buffer's tail at 22 uA (F131, F132) with R3 and R4 resized for it
       (F89); the comparator's pair wells on VDDA, so its tail no longer returns the dip into VOUT
       (F87); the datasheet gives the acquisition and the preset
     - buffer bench at both load states (buffer_phase_margin, the worse); capture bench with the
       ADC's switched 2 pF, its sampled value read (adc_settle)
     - buffer margin 61.4 to 61.5 deg in run K, 64.6 to 64.8 deg after F89; adc_settle 100 to
       104 ns; at full scale 500 ns at ff_hot in run K (F87), met since the comparator's clamp:
       132 to 160 ns at every corner (run P, F133)
   * - E2
     - power 307.3 uW at IBIAS +5 %; the folding branches at 14.3 uA for 9.4 uA, MB1 1.31 uA for
       1 uA, L = 10 sinks on an L = 16 reference
     - high
     - the mirrors at equal L with MB1 checked, the op-amp's tail at 7 uA (F83), the folding
       sinks at 12.4 uA with 6.9 uA in each branch; the comparator on 1 uA; rows for power at IBIAS
       +-5 %, at every corner, and against a 255 uW budget at tt
     - supply bench (power_ibias, power_corners); oppoint bench's table of bias currents
     - power_ibias met, 263.5 and 290.8 uW; power at the corners 247.7 to 310.9 uW (reported);
       power_budget missed, 277.2 uW at tt, after three recorded attempts (F88; the buffer's 22 uA
       of E1 costs 26 uW): pending
   * - E3
     - M7a/b 0.03 to 0.05 V above Vdsat; MS, MGM and MP6 not at their comments' figures; M4b out of
       saturation at ss_cold with M5 at 13.9 uA
     - medium
     - M7 and M4b kept 100 mV above Vdsat at the full charging current of 13.9 uA at ss_cold;
       every size comment of the op-amp restated from the operating-point bench's table (the
       blocks document, section "Operating point of the op-amp and the buffer")
     - oppoint bench at tt, ss_cold and ff_hot; the table in the blocks document
     - cascode_headroom met: 126.5 mV at ss_cold (M4b), 321.6 and 357.2 mV at tt and ff_hot
       (run K)
   * - E4
     - the comparator's threshold sigma 1.41 mV (ss_cold) and 1.32 mV (ff_hot): zero at 4.2 sigma,
       13 mV at 4.3 sigma
     - high
     - a pair of 1600 um2 a side on a 3 uA tail (06bedb6); its wells on VDDA and R1 at 15.7 um,
       which re-centres the threshold with the body effect of R1's drop (F87)
     - comparator bench, 30 seeds at ss_cold and ff_hot (comparator_sigma, comparator_low_end,
       comparator_high_end, comparator_ready_delay)
     - met in run P with the clamped comparator and its mirror of two units in series (F133):
       sigma 0.76 and 0.71 mV, 4.5-sigma range 4.7 to 11.5 and 2.6 to 9.0 mV, READY 3.6 to 3.7 us
       after a 15 mV peak at a 12 mV threshold; before it: sigma 0.87 and 0.82 mV at ss_cold and
       ff_hot, 4.5-sigma range 3.9 to 11.7 and 2.3 to 9.6 mV; READY 3.32 to 3.34 us after a 15 mV peak with the threshold at 12 mV, above every
       4.5-sigma high end, against a HOLD_RST of at least 5 us (run K); at tt sigma 0.84 mV, range
       3.2 to 10.7 mV (`signoff sim signoff/pdh.toml comparator --corner tt,ss_cold,ff_hot -j 3`
       on 9563452, schematic)
   * - E5
     - the noise row integrates the tracking loop only; the held value in HOLD carries up to 172 uV
     - medium
     - a HOLD noise bench: VOUT in HOLD through the ADC's switch onto its 2 pF, 1 kHz to 1 GHz,
       at codes 62, 64 and 66 and eleven points across X's range, added as a root sum of squares to
       the tracking noise that Ch samples as the loop opens; Cc's bottom plate not changed, as the
       figure is well inside the limit without it
     - hold_noise bench at codes 62, 64 and 66 (held_noise_total); the locked noise row keeps its
       bench
     - met: 73.1, 64.4 and 81.2 uV at tt, ss_cold and ff_hot (run K), stretch 150 uV met; the
       tracking part alone 42.9, 38.8 and 46.6 uV (the locked noise row)
   * - E6
     - an edge of HOLD_RST 0.45 to 1.80 ns before CLK's rise leaves no state set (one-hot recoding
       lost the default branch); a missed release of RST_N leaves CAL_DONE low
     - high
     - HOLD_RST taken by one register, RST_N asserted at once and released through one register;
       the weak state decoded with the synchronised HOLD_RST, so the dead time holds; the state in
       three binary registers with every unused code sent to RESET, kept through synthesis (F100,
       F101)
     - flow bench: the routed netlist with SDF at both Liberty corners, HOLD_RST and RST_N swept
       across CLK's rise in 0.05 ns steps over +-2 ns (flow_edges); logic bench case reset_legs;
       sequence case E (seq_ready_e)
     - met: 0 lost states of 81 edge points a corner, setup slack 4.341 ns, hold slack 0.174 ns
       (`signoff sim signoff/pdh.toml flow --corner tt` on commit 24b9874); seq_ready_e 1 at tt
       on commit 53c15ba; 0 lost states and setup 4.341 ns, hold 0.174 ns in run K; sequence case E met at every
       corner in run K
   * - E7
     - cal_cmp sampled by eight registers: a late sense output can give code 127 with CAL_DONE 1
     - high
     - cal_cmp registered once at the decision edge and the increment applied a clock later (F102)
     - logic bench case cmp_at_edge; flow bench (flow_decisions)
     - met: 0 split decisions at both Liberty corners (flow run of 24b9874); cmp_at_edge 0 failures
       (`signoff sim signoff/pdh.toml logic --corner tt`, 24b9874)
   * - E8
     - the logic bench passed five slips of the logic
     - high
     - the exact rounded code at a quarter step either side of a half code; rst, wk, frz and preset
       asserted against the edges that move them (F103)
     - `make logic-mutants` (outside CI), its results in the blocks document, section "Mutants of
       the logic"; the sar_inverted_bit fault kept
     - met: all five mutants caught (1 to 12 failures each) on the RTL and benches of 24b9874
   * - E9
     - one READY figure for three sequence cases; no row on the linearity bench's READY
     - medium
     - a READY figure and row per case (seq_ready_c, _e, _f, _g); linearity_ready
     - sequence and linearity benches at every corner
     - E, F and G met at tt (53c15ba); C a listed miss (pending, F43); in run K cases E, F and G and linearity_ready met at every corner
   * - E10
     - READY's register unclocked and its endpoint unconstrained; the race of ready_en against
       ready_set not checked
     - medium
     - set_max_delay from ready_raw and hold_rst to READY; the race sequenced; the flow's report
       fails on an unconstrained endpoint or an unclocked register (F104)
     - flow bench
     - met (flow run of 24b9874: no unconstrained endpoint, violations 0)
   * - E11
     - a baseline 8 mV below VBL gives READY at TRACK entry and a held value 41.2 mV off
     - high
     - none yet: it needs the arming threshold of the plan's revision 3, which is later work
     - none yet
     - open (pending item trusted-events)
   * - E12
     - the schematics held no wire; pdh_opamp was 312 instances on a grid
     - medium
     - the ten leaf cells redrawn with wires, each branch a stack, pairs and mirrors side by side
       (F120, F121)
     - `make schematic-compare` by netgen (outside CI), recorded in the schematics document
     - met: all ten cells match the earlier netlists; the resized cells match the commits their
       sizes came from, and each later change on a drawing shows by netgen as that change alone
       (the schematics document)
   * - E13
     - the layout script assigns tracks by class, with shields and spines: a channel router
     - medium
     - none yet: placement with declared routes comes with the later floorplan of the whole
       analog as one macro
     - DRC, LVS and the extracted rows (unchanged)
     - open (pending item layout-declared-routes)
   * - E14
     - the model's records name a command they may not come from, and read the pedestal at a stale
       TRACK entry (66 us for 57.5 us)
     - low
     - the sweep stamps its command line, the parameters' source and the RTL's clock counts
       (benches/pdh_cal_counts.sv) (F105)
     - the sweep's short tests; both records rerun
     - met: both records rerun, stamped with their command lines, parameter files and the RTL's
       counts (TRACK at 57.5 us): linearity at 9440e85, calibration at c9b5822; the sweep's short
       tests pass (run L)
   * - G1
     - READY on a pulse's rise with VALID high: a baseline 20 mV below VBL and a 1.0 V pulse, where
       ready_raw is still high from TRACK entry as the input crosses the arming threshold, so H
       freezes near VBL + 58 mV
     - high
     - none yet: READY armed only once ARM has been seen high and ready_raw low, both in TRACK, in
       either order, in the trusted-events revision, not built
     - none yet (planned: -20 and -8 mV baselines with a 1.0 V pulse at every corner)
     - open (pending item trusted-events)
   * - G2
     - a stopped CLK never arms READY through a registered ARM, nor takes PUR
     - high
     - none yet: ARM and PUR caught by set-only latches cleared in RESET, in the trusted-events
       revision, not built
     - none yet (planned: a 15 mV pulse with CLK stopped in TRACK)
     - open (pending item trusted-events)
   * - G3
     - ARM and PUR pulses shorter than a clock are missed; a 5 to 10 mV arming window at 4.5 sigma
       needs a sigma near 0.4 mV
     - high
     - none yet: set-only latches ahead of the registers; Varm 3 to 7 mV, trimmed in CAL unless the
       devices reach the sigma; not built
     - none yet (planned: the discriminator's sigma from 30 seeds; a 20 ns PUR between clock edges)
     - open (pending item trusted-events); the READY comparator alone now reads 0.71 to 0.76 mV of
       sigma (E4, run P), still twice what the arming window needs
   * - G4
     - the dead time is up to 7 clocks with the HOLD_RST register, and a full-scale event's tail
       costs a second cycle
     - medium
     - none yet: CLK of 4.7 MHz or more, or an own delay, and the tail cycle counted in the dead
       time, in the trusted-events revision, not built
     - none yet (planned: the sequence cases at the new minimum HOLD_RST; the throughput record)
     - open (pending item trusted-events)
   * - G5
     - power with the discriminator misses its budget (287 uW by estimate against 255)
     - high
     - none yet: the discriminator at 3 uA or less and current removed elsewhere first
     - power rows at tt and at IBIAS +5 % (power_budget, power_ibias)
     - open: before any discriminator the circuit already draws 277.2 uW at tt (runs L and M),
       power_budget missed after three attempts (F88, pending); 290.9 uW at IBIAS +5 %
   * - F133
     - 1.0 V pulse sampled 1.09 to 1.18 mV high at ff_hot
     - high
     - comparator's first stage clamped; its VOUT-side device turns off as VIN's tail falls
     - function_full_scale, acquisitions 1, 1.6, 4 us, every corner
     - met, +0.09 to +0.36 mV (run P)
   * - DS1
     - datasheet gave the offset's sigma before trim; noise row called the held value's
     - low
     - sigmas withdrawn, samples' spread beside trim range; noise rows name M5 at 9.2 uA
     - documents only
     - fixed; keep-alive noise not run
   * - DS2
     - datasheet had VOUT settled 0.2 us after READY; droop window unnamed
     - low
     - VOUT settling row: rises until about 4 us after READY; window named
     - droop deck at tt (run S)
     - fixed
