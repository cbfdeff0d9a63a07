# Runs made by hand, outside CI

These benches are too long for CI or have no row of their own. The figures below are copied from
what each run printed, on the schematic with nominal devices unless a sample is named. The
decision time and the power-up orders were last run on commit 212fc45, with CAL at K = 4. The
first decision-time run, on commit d808111 before the loop redesign, is kept beside it, because K
was first chosen from it.

## CAL decision time (R1, D1)

`signoff sim signoff/pdh.toml decision --corner tt,ss_cold,ff_hot -j 2` (12 s) starts X from each
rail with the input half a step (0.15 mV) from the null and prints the time the sense output needs
to settle. The deck does not depend on K. Commit 2c70462 printed the same figures.

| corner | from below (us) | from above (us) | decision_us | d808111, decision_us |
|---|---|---|---|---|
| tt | 0.002 | 0.047 | 0.047 | 0.45 |
| ss_cold | 0.001 | 0.033 | 0.033 | 0.13 |
| ff_hot | 0.002 | 0.068 | 0.068 | 1.64 |

K was first 5 clocks a decision at 1 MHz, chosen from the d808111 run: the 4 us after the preset
clock were twice the worst 1.64 us at ff_hot. With the trip diode and the replica at the standing
current the decision takes 0.07 us at worst on the schematic and 0.14 to 0.15 us on the drawn core
(design failures, F71), so K is now 4, as the design review asked (K <= 4). The three clocks after
the preset clock are 20 times the drawn core's worst decision. K below 4 has not been run.

## CAL at K = 4 (R8)

The sequencer in rtl/pdh_cal.sv takes one clock edge after RST_N to enter CAL, K edges for each of
the eight decisions, NRST = 2 of strong reset, NTAPER = 2 of weak leg and a dead clock, so TRACK and
CAL_DONE come at the (8K + 6)th rising edge of CLK: 38 at K = 4, 46 at K = 5. The pedestal bench,
which runs the RTL in Icarus, reads CAL_DONE 37.55 us after RST_N at K = 4 and 45.55 us at K = 5
(base commit cc9c882): the 38th and 46th edges come 37.5 and 45.5 us after RST_N, and the logic's
output delay and buffers add 53 ns. Its static check found the codes c + 1, c - 1 and 64 at each
read (codes_seen 1), so the wrapper's hold lengths still match the deck. The whole-circuit benches
take tcal_end = trstn + 38 clocks.

Single runs on commit 212fc45, each `signoff sim signoff/pdh.toml BENCH --corner CORNER` with the
options named, against run F (K = 5, commit 6df8234):

| bench, options | K = 4, 212fc45 | run F |
|---|---|---|
| capture, tt (32 s) | function +0.021 mV, function_ready 1, code 64, 1.45 nA and -1.17 fC at the hand-over | +0.02 mV, 1, 1.4 nA, -1.17 fC |
| capture, ss_cold,ff_hot -j 2 | function -0.030 / +0.067 mV, 2.11 / 0.74 nA, -1.74 / -0.39 fC | -0.03 / +0.07 mV, 2.1 / 0.7 nA, -1.79 / -0.35 fC |
| pedestal, tt --samples 2 -j 2 | +0.072 and +0.005 mV at codes 95 and 51, code_error 0, READY quiet; CAL_DONE at 57.55 us with RST_N at 20 us | -0.13 to +0.07 mV over 10 samples |
| pedestal, ss_cold,ff_hot --samples 2 -j 2 | +0.088, +0.042 / +0.082, +0.112 mV; code_error +1 in ss_cold sample 1 and ff_hot sample 2 | -0.11 to +0.11 / -0.13 to +0.11 mV |
| sequence, tt | second pulse +0.016, TRACK mid-rise +0.019, after the 1.0 V pulse -0.078, 15 mV after HOLD_RST -0.117 mV; the 1.7 us HOLD_RST case -419.9 mV and READY not in time, as in run F | every case within -0.14 to +0.07 mV |
| linearity, tt | inl 0.038 mV, max_error -0.117 mV | 0.038, -0.12 mV |
| droop, tt | -0.29 uV/us | -0.29 uV/us |
| powerup, tt,ss_cold,ff_hot --at vdda_first=0,1 -j 2 | powerup_ok 1 in all six runs | |

The same pedestal and capture commands on the base commit cc9c882 (K = 5) found the same codes at
every corner and the same two code errors, with pedestals within 0.03 mV of the K = 4 runs, and the
same capture figures except the hand-over charge, -1.79 and -0.35 fC at ss_cold and ff_hot. The
code errors are those of pending row pedestal_code_error (design failures, F63 and F67), not of K.

The whole sign-off was then rerun at K = 4, `signoff run signoff/pdh.toml -j 2` on commit 212fc45
(22 min 46 s on 2 cores, 44 CPU-minutes; SIGNOFF OPEN, the fault caught). Every figure that the
README's table gives for run F came out the same to its digits, except these mismatch and hand-over
rows:

| row | K = 4, tt / ss_cold / ff_hot | run F |
|---|---|---|
| pedestal, 10 samples a corner | -0.13..+0.07 / -0.14..+0.11 / -0.08..+0.11 mV | -0.13..+0.07 / -0.11..+0.11 / -0.13..+0.11 mV |
| pedestal_code_error | +-1 in 6 of 30 (tt samples 4 and 8, ss_cold 1 and 4, ff_hot 2 and 10) | +-1 in 5 of 30 |
| pedestal_settled | 17 of 30 outside, -38.6 to +33.8 uV/us | 18 of 30 outside, -36 to +44 uV/us |
| handover_charge | -1.17 / -1.74 / -0.39 fC | -1.17 / -1.79 / -0.35 fC |

In five of the six code errors the code was not rounded up and c + 1 reads nearer zero, by 0.002 to
0.053 mV. In tt sample 4 it was rounded up and c - 1 reads nearer zero by 0.015 mV. These are the
errors of pending row pedestal_code_error.

The base commit cc9c882 (K = 5) run the same way found the same codes in 28 of the 30 samples and
gave run F's figures. In the other two (ss_cold sample 4, ff_hot sample 9) K = 5 rounded up and
K = 4 did not, and ss_cold sample 4 is the sixth code error. Both are ties of the rounding
decision. A rerun of ss_cold sample 4 with the sense output saved shows it rising 3.2 us after the
preset clock at K = 5, after the fourth clock's edge. The decision deck with smaller steps
(scratch copies of the sign-off's decision runs, commit 212fc45) takes, from above:

| overdrive | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.15 mV | 0.047 us | 0.033 us | 0.068 us |
| 0.05 mV | 0.127 us | 0.091 us | 0.147 us |
| 0.02 mV | 0.327 us | 0.230 us | 0.369 us |
| 0.01 mV | 0.647 us | 0.470 us | 0.725 us |
| 0.005 mV | 1.210 us | 0.890 us | 1.371 us |

The time grows as the inverse of the overdrive, so a decision still open after three clocks at
ss_cold means about 1.5 uV against the threshold that the half unit sets. Such a tie stays at the
lower code, and the static check's difference between c and c + 1 (0.053 mV in that sample) then
comes from the half unit's own mismatch and the cycle at baseline, not from the decision. From
below every decision takes under 3 ns.

## Power-up in both orders (R7)

`signoff sim signoff/pdh.toml powerup --corner ss_cold,ff_hot --at vdda_first=0,1 -j 2` (71 s), on
commit 212fc45.

| corner | order | CAL_DONE | CAL_ERR | held - peak, 0.5 V pulse |
|---|---|---|---|---|
| ss_cold | VDDD and RST_N before VDDA | 0 | 1 | no pulse held (READY never rises) |
| ss_cold | VDDA first | 1 | 0 | -0.03 mV |
| ff_hot | VDDD and RST_N before VDDA | 0 | 1 | no pulse held (READY never rises) |
| ff_hot | VDDA first | 1 | 0 | +0.07 mV |

With the logic released before VDDA the search sees one answer only, CAL_ERR rises and CAL_DONE
stays low, as the datasheet order requires; powerup_ok is 1 in all four runs, and in both orders at
tt (VDDA first: +0.02 mV).

Crossings are in their own note.

## Input offset sigma and the trim range (F78)

A scratch sensitivity run, not kept as a bench: the op-amp's cell with the trim DAC at code 64,
SWI, bias, buffer and reset switch in TRACK as a unity follower at VIN = 0.3 V (schematic, nominal
devices, each corner's models, supply and temperature), with a 0 V source in series with the gate
of every transistor of the op-amp and of the DAC's current sources. Each source was set to 1 mV in
turn (`alter`, then `op`), which gives the input offset's sensitivity S to that device's threshold.
The sigma is the root sum of S times the kit's threshold sigma of each device (8.2 mV um for the
nfet and 12 mV um for the pfet g5v0d10v5, divided by the square root of W L mult).

| top mirror M7a/M7b | tt | ss_cold | ff_hot | M7's share at tt |
|---|---|---|---|---|
| W=40 L=1 (before b82553e) | 4.54 mV | 4.96 mV | 3.69 mV | 3.0 mV each, S = 1.6 |
| W=40 L=2 (b82553e) | 2.70 mV | 2.89 mV | 2.33 mV | 1.6 mV each, S = 1.2 |
| W=20 L=4 (not kept: M7 in triode under the present cascode bias) | 1.71 mV | 1.76 mV | 1.64 mV | 0.54 mV each |

After the resize the pair gives 0.95 mV a device and the folding sinks 0.49 mV; the DAC's bits
0.04 mV or less. 63 trim steps of 0.229, 0.214 and 0.209 mV (the model bench's
figures on the extracted core) reach 14.4, 13.5 and 13.2 mV, which is 5.3, 4.7 and 5.7 sigma at
tt, ss_cold and ff_hot, against the 4.5 sigma of the plan. These sigmas count the thresholds
alone; the sign-off's mismatch samples of the pedestal before trim spread wider (Datasheet,
Electrical characteristics). With W=40 L=2, M7's Vdsat is 0.14 to 0.15 V under a Vds of
0.21 to 0.22 V at the three corners.

## The model at other amplitudes

`signoff sim signoff/pdh.toml model --corner CORNER --at amp=A` (45 s a run) gives the model bench
another pulse amplitude A (volts above the baseline) for the model and the whole circuit alike. Run
on the drawn core's merged extraction with the bench of commit 558c0b0 plus the amp setting, nominal
devices. The read stays 1.5 us after the peak, so pulses below about 50 mV are not held by then.

| corner | amplitude | held - peak, model / transistors (mV) | held_diff_mv |
|---|---|---|---|
| tt | 50 mV | -0.006 / +0.012 | -0.019 |
| tt | 1.0 V | +0.394 / +0.495 | -0.119 |
| ff_hot | 1.0 V | +0.515 / +0.601 | -0.103 |

The model reads low by about 0.1 mV at full scale, where its linear loop leaves out some of M5's
turn-off at the small current near the peak.

We also set the model's linearity bench (model/pdh_rnm_sweep.sv, tt parameters from the model bench)
against `signoff sim signoff/pdh.toml linearity --corner tt` on commit 76d92a6 (merged extraction,
95 s), at the linearity bench's eight amplitudes. The reads come at each bench's own times.

| amplitude (mV) | held - peak, model (mV) | transistors (mV) | model - transistors (mV) |
|---|---|---|---|
| 15 | -0.049 | -0.137 | +0.088 |
| 50 | -0.006 | -0.069 | +0.064 |
| 150 | +0.045 | +0.024 | +0.021 |
| 300 | +0.110 | +0.114 | -0.004 |
| 450 | +0.171 | +0.200 | -0.029 |
| 600 | +0.232 | +0.278 | -0.045 |
| 800 | +0.313 | +0.386 | -0.073 |
| 1000 | +0.394 | +0.498 | -0.104 |

The endpoint INL is 0.034 mV in the model and 0.075 mV on transistors. The model leaves out part of
the bow, so its INL reads about half of the transistors'. Its full sweep is a record of the model
and does not stand in for the inl row.

## The logic as kit cells in the capture bench (F10)

The capture bench was run once at tt with the synthesised netlist (build/logic/pdh_cal.spice, 138
sky130_fd_sc_hd cells) in place of the co-simulated RTL:
`signoff sim benches/kitcells.toml capture_kitcells --corner tt`. The deck
benches/capture_kitcells.sp defines pdh_cal from the netlist ahead of the capture deck, so pdh_top
takes it and the product netlist is unchanged. The configuration has no rows and is not in
signoff/. The core is the drawn core's merged extraction, with nominal devices, and every product
file is that of commit 462e6e1.

| logic, options added to the fixture's gear | code | held - peak | READY, CAL_DONE | run time |
|---|---|---|---|---|
| kit cells, none | 64 | -514.5 mV | 0, 0 (FRZ falls 0.5 us after RST_N) | 2 min 24 s |
| kit cells, chgtol=1e-16 | 64 | +0.26 mV | 0, 0 (TRACK at 51.5 us, 6.5 us early) | 7 min 30 s |
| kit cells, chgtol=1e-16 trtol=1 (the deck as committed) | 64 | +0.19 mV | 1, 1 (TRACK at 57.50 us, the 38th edge) | 18 min 14 s |
| co-simulated RTL | 64 | +0.23 mV | 1, 1 (TRACK at 57.55 us) | 1 min 8 s |

The third run is signoff's flattened deck of the second with trtol=1 added to its option line,
run by hand (`ngspice -b run.sp` in a scratch copy of the run folder), which is the deck that
benches/capture_kitcells.sp now gives; the command above has not been rerun on it. It also
agrees with the co-simulation at the hand-over after CAL: 1.79 nA and -0.05 fC, against 1.81 nA
and -0.11 fC (`signoff sim signoff/pdh.toml capture --corner tt` on 462e6e1). The kit-cell
outputs come 50 ns before the co-simulated ones, which carry that delay.

We looked for the cause on the logic alone, in a scratch deck: the same netlist, CLK and RST_N
through kit buffers with the fixture's 2 ns edges, and an ideal comparator with its null at code
45.3, fed back through 20 ns and a kit buffer (45 us at tt, gear, steps up to 50 ns). Icarus on
Yosys's gate-level netlist with the kit's functional cell models finds CAL_DONE at the 38th edge
with code 45, as the RTL does, so the synthesis is right.

| options | result | run time |
|---|---|---|
| none | the one-hot state register is empty after the first edge; code 64, no CAL_DONE | 1 min 3 s |
| chgtol=1e-16 | the seven decisions right (64, 32, 48, 40, 44, 46, 45); trim_half lost or missed at the last two decisions; no CAL_DONE | 3 min 54 s |
| chgtol=1e-17 | the rounding decision four clocks late; no CAL_DONE | 5 min 24 s |
| chgtol=1e-16, the cells extracted from their layout by Magic (junction areas and wiring capacitance) | the rounding decision four clocks late; no CAL_DONE | 4 min 24 s |
| chgtol=1e-16, CLK edges of 0.2 ns | the rounding decision four clocks late; no CAL_DONE | 4 min 15 s |
| chgtol=1e-16, reltol=1e-4 | CAL_DONE at 40.50 us, the 38th edge; code 45 | 8 min 16 s |
| chgtol=1e-16, trtol=1 | CAL_DONE at 40.50 us, the 38th edge; code 45 | 7 min 51 s |

Two toggle flip-flops (dfrtp_1 and dfstp_1, D from their own Q through an inverter) show the fault
plainly. With gear and no other option, Q changes at both clock edges, and it falls while CLK stands
at 1.8 V, in the step in which the clock buffer's input crosses its threshold. With chgtol=1e-16,
or with steps of at most 10 ps, they divide by two. Trapezoidal integration with chgtol=1e-16 leaves
them stuck.

What was ruled out:
- Pin order. The converter takes each cell's pins from the kit's .subckt line, and those lines
  agree with Magic's extraction of all 41 cells that the netlist and the fixture use. Yosys's own
  `write_spice` orders the pins as the Liberty file declares them (CLK D Q RESET_B) and leaves out
  the supplies, so it does not fit the kit's subcircuits.
- Supplies and bodies. VPWR and VPB go to VDDD, VGND and VNB to VSSD.
- Reset polarity. RESET_B and SET_B take RST_N, and every register holds its reset value until
  RST_N rises.
- Edges and asynchronous inputs. The first failure comes at the first clock edge, with RST_N
  released 0.5 us before, and in the scratch deck the comparator input settles 20 ns after each
  code change. Sharper CLK edges (0.2 ns) did not help.

The cause is the step control. The kit's cells have no parasitics, so every node of theirs holds
far less charge than ngspice's default chgtol of 10 fC, and the truncation-error check never looks
at them. A step is then accepted in which a latch changes state on its own, or in which a register's
new output reaches another register's D within the step that clocks it. A chgtol of 0.1 fC with a
tighter trtol or reltol makes the steps at the clock edges short enough, at twice the run time.

## Repairs of the drawn core's review, E2 to E4

These runs were made by hand with `signoff sim` on the extracted core (the other blocks as
schematics), except the operating-point and comparator benches, which run the schematics. The
circuit is that of commit 823263f (tail 7 uA) unless a line says otherwise; the comparator has not
changed since 06bedb6.

| figure | row and limit | tt | ss_cold | ff_hot | command, commit |
|---|---|---|---|---|---|
| power, IBIAS 5 uA | power_budget 255 uW at tt | 251.27 uW | 224.34 uW | 282.60 uW | `supply --corner tt` and `--corner ss_cold,ff_hot`, 7e8b831 |
| power, IBIAS 4.75 / 5.25 uA | power_ibias 300 uW at tt | 238.97 / 263.58 uW | 213.23 / 235.43 uW | 269.11 / 296.11 uW | same |
| least of M7a, M7b, M4b above Vdsat, full slew | cascode_headroom 100 mV | 321.6 mV | 126.5 mV | 357.2 mV | `oppoint --corner tt,ss_cold,ff_hot`, 823263f |
| loop margin at 9.2 uA | phase_margin 45 deg | 53.06 deg | 55.60 deg | 49.14 deg | `loop inner --corner tt,ss_cold,ff_hot`, 823263f |
| loop margin at 10 / 3 / 1 % | stretch, 45 deg | 48.7 / 45.1 / 37.4 deg | 52.0 / 48.8 / 42.0 deg | 44.6 / 40.6 / 31.9 deg | same |
| loop time constant at 3 % | stretch, 40 ns | 49.4 ns | 51.2 ns | 46.1 ns | same |
| inner loop margin, least | inner_phase_margin 45 deg | 50.3 deg | 50.4 deg | 53.0 deg | same |
| held - peak, capture | function +-1 mV | +0.581 mV | +0.484 mV | +0.642 mV | `capture`, 823263f (tt) and 7e8b831 |
| calpoint, CAL against TRACK | +-0.2 mV | +0.00003 mV | +0.00015 mV | -0.00019 mV | `calpoint noise decision`, d95f7c9 |
| noise, 1 kHz to 1 MHz | 200 uV | 43.0 uV | 38.8 uV | 46.7 uV | same |
| CAL decision time | | 0.33 us | 0.29 us | 0.36 us | same |
| comparator threshold, nominal devices | | | 7.49 mV | 5.71 mV | `comparator --corner ss_cold` and `ff_hot`, 1d2a554 |
| threshold sigma, 30 seeds | comparator_sigma 0.9 mV | | 0.862 mV | 0.814 mV | same |
| mean -/+ 4.5 sigma | 2 to 12 mV | | 3.87 to 11.62 mV | 2.27 to 9.60 mV | same (from the rows' sigma/mean) |
| READY delay after a 15 mV peak, threshold 12 mV | comparator_ready_delay 6 us | | 3.36 us | 3.38 us | same |
| the same at the 4.5-sigma high threshold | | | 3.23 us (11.62 mV) | 2.68 us (9.60 mV) | `--samples 0 --at thr_high=...`, 640d4b0 |
| largest held - peak, 8 amplitudes | max_error +-1 mV | +1.161 mV (missed) | +0.971 mV | +1.29 mV (missed) | `sequence linearity --corner tt`, 6862d94; `--corner ss_cold,ff_hot`, 3f8d50c |
| sequence cases | seq_midrise, seq_ready_in_time (pending) | -409.0 mV, 0 | -412.4 mV, 0 | -402.6 mV, 0 | same |
| sequence cases, the other five rows | +-1 mV | met | met | met | same |

With the 10 uA tail of 1d2a554 the loop margin was 43.0, 45.9 and 38.5 deg (F83), and the same
sequence and linearity run gave max_error +1.19 mV and seq_track_midrise +1.906 mV (missed; +0.57 mV
with the 7 uA tail). The comparator's figures of 1d2a554 were run with the deck of that commit,
which 640d4b0 changed only by the parameter thr_high (12 mV unless set). pdh_core.toml gave SIGNOFF
PASS on 823263f (`signoff run signoff/pdh_core.toml -j 1`; leakage into H -3.55 to +1.57 pA).

## Run J: the ADC's switched input, the held value's noise and the buffer at 22 uA

Single benches, each `signoff sim signoff/pdh.toml BENCH --corner CORNER -j 1`, on the circuit of
commit b5dbcd7 (buffer tail 22 uA) with the benches of commit 7984405: the drawn core from its
extraction, the other analog cells from their schematics. The capture at a 1.0 V pulse is the row
adc_settle_full_scale (`--at amp=1.0`). The capture at tt and 0.5 V ran the capture deck of
b5dbcd7, which differs only in taking the pulse height as a written parameter.

| bench, figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| capture, 0.5 V: held - peak | +0.147 mV | +0.088 mV | +0.191 mV |
| capture, 0.5 V: ADC settling to 0.5 mV; VOUT's dip | 170.0 ns; -228 mV | 152.1 ns; -197 mV | 181.8 ns; -241 mV |
| capture, 1.0 V: ADC settling; dip; held - peak | 267.6 ns; -460 mV; +0.370 mV | 250.8 ns; -433 mV; +0.219 mV | 280.1 ns; -482 mV; +0.465 mV |
| capture, 0.5 V: power | 288.7 uW | 263.8 uW | 317.2 uW |
| buffer: margin with the inputs' 0.3 pF; with the ADC's 2 pF as well | 61.5; 74.2 deg | 61.4; 73.4 deg | 61.5; 75.1 deg |
| hold_noise: tracking part; VOUT in HOLD, worst case; total | 37.2; 67.1; 76.7 uV | 34.2; 58.2; 67.5 uV | 38.7; 75.9; 85.2 uV |
| loop: margin at 9.2 uA | 57.5 deg | 59.6 deg | 52.2 deg |
| loop, stretch rows: margin at 10 %, 3 %, 1 %, RESET; tau at 3 % | 52.3, 48.3, 39.6, 56.0 deg; 39.8 ns | 55.6, 52.1, 44.5, 59.4 deg; 41.3 ns | 46.4, 41.6, 31.3, 46.6 deg; 35.6 ns |
| noise (the locked row's bench) | 37.2 uV | 34.2 uV | 38.7 uV |
| linearity: INL (endpoint fit, 8 amplitudes); largest held - peak | 0.073; +0.543 mV | 0.062; +0.422 mV | 0.085; +0.638 mV |
| sequence: second pulse, TRACK mid-rise, 50 mV after 1.0 V, 15 mV after HOLD_RST | +0.244, +0.250, -0.067, -0.136 mV | +0.190, +0.199, -0.032, -0.094 mV | +0.270, +0.333, -0.120, +0.041 mV |
| sequence: the 1.7 us HOLD_RST released before the peak; READY in time | -411.9 mV; 0 | -415.4 mV; 0 | -398.5 mV; 0 |
| pedestal, 2 mismatch samples (`--samples 2`): after CAL; untrimmed; settled slope | -0.010..+0.070 mV; -2.12..+0.04 mV; -30.2..-26.7 uV/us | -0.110..-0.048 mV; -2.32..-0.14 mV; -27.4..+30.9 uV/us | +0.095..+0.136 mV; -1.78..+0.48 mV; -28.7..+145.4 uV/us |

Every function, function_ready, hand-over, buffer, noise and loop row was met in these runs, and
the power row (tt) at 288.7 uW. Of the loop's stretch rows, the margin at 1 % missed at every
corner (at ss_cold by 0.5 deg, where run I had 45.3), the margin at 3 % at ff_hot, and tau at 3 %
at ss_cold, as in run I. The noise bench's figure equals hold_noise's tracking part, which repeats
it. The sequence bench's 1.7 us HOLD_RST case and its READY figure missed
as in run I (pending there); its other cases and the linearity rows were met. The pedestal bench ran two
mismatch samples a corner, not the row's ten; its settled slope missed as in run I (F40, F80). The
code-error row missed in ff_hot's sample 2: CAL chose code 55 (pedestal +0.095 mV) where code 56
read -0.062 mV, on a slope of 140 uV/us. With MB1 set back to W 31 for one run (the buffer of
789a461, scratch netlist), the same two samples missed it in sample 1 instead (code 66, +0.141 mV,
against -0.074 mV at code 67), so the miss is not the buffer's tail: the pedestal's own cycle of
about 0.1 mV (F40, F80) makes a tie of two codes a half step apart. Run I had no code error in its
30 samples. The
droop, temperature and model benches were not rerun on this circuit. The worst HOLD case was trim code 66 (X near its high end) at every
corner.

Before the buffer change, on the circuit of commit 789a461 (tail 15.5 uA) with the same benches,
the 0.5 V capture read 217.4, 200.2 and 231.0 ns of ADC settling, the buffer 65.1, 64.7 and 65.2
deg, and hold_noise 78.1, 68.8 and 86.7 uV, at tt, ss_cold and ff_hot; the main loop read 44.8 deg
at ff_hot (design failures, F131 and F132).

The HOLD sweep takes eleven points across X's linear range. A finer sweep at ff_hot on 789a461's
circuit, in steps down to 0.5 uV of the residual offset (scratch deck, not kept), found a narrow
peak of VOUT's HOLD noise of 80.2 uV at X = 2.17 V, between the bench's points, against 75 uV on
either side; with the tracking part that would read 89 uV.

## VOUT after READY (run S)

"Run S" is `signoff sim signoff/pdh.toml droop --corner tt` on commit f2d5175: the whole circuit
with the extracted core at tt and 70 C, a 1.0 V pulse and then a 15 mV pulse, a static 2 pF on
VOUT and no ADC acquisition (66 s). It printed droop 1.16 uV/us, as in run P. From its droop.dat,
VOUT less the shaper's peak after the 1.0 V pulse's READY (0.51 us after the peak):

| READY + | 0 | 0.2 us | 0.5 us | 1 us | 1.5 us | 2 us | 3 us | 4 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| VOUT - peak (mV) | +0.02 | -0.57 | -0.52 | +0.15 | +0.52 | +0.63 | +0.70 | +0.72 | +0.73 |

After the 15 mV pulse (READY 2.45 us after the peak) VOUT - peak reads -0.12 mV at READY + 1 us and
-0.14 to -0.13 mV from READY + 2 us to + 10 us.

Three copies of run S's deck in a scratch folder (not kept), run by ngspice alone:
- A 0 V source in series with the comparator's VOUT input. The current into that input is +175 nA
  at READY, +389 nA at READY + 0.5 us, +163 nA at + 1 us, +18 nA at + 2 us and +1.2 nA at + 4 us,
  while VIN falls from 0.46 V above the baseline at READY + 1 us to 14 mV at + 4 us. H moves by less
  than 0.02 mV from READY + 1 us to + 10 us. From READY + 4 us to + 10 us, VOUT rises by 8 uV and H
  by 1.2 uV, so most of what the droop row reads over that part of its window at tt is VOUT's
  last settling, not H's droop.
- The comparator's VOUT input fed from an ideal copy of VOUT. VOUT - peak is +0.66 mV at READY +
  1 us and +0.71 mV at + 4 us and + 10 us: the rise is gone.
- Every node written. The comparator's tail less VOUT, which is M2's source-gate voltage, is 1.22 V
  at READY + 0.2 us, 0.96 V at + 1 us, 0.71 V at + 2 us and 0.56 V from + 4 us on, so M2 turns off
  as the tail node falls with VIN, and its gate charge follows until then. The clamp holds o1 0.21 V
  below the tail once VIN has settled.

The same copy showed a second event, 11.8 us after READY, inside the droop row's first window,
which reads VOUT only at its two ends. The op-amp's CAL sense node sn drifts up in HOLD (0 V at
READY + 0.5 us, 0.16 V at + 7.5 us, 1.32 V at + 11.5 us) while X moves slowly (2.22 V at + 7.5
us, 2.10 V at + 11.5 us), and the sense inverters switch as sn passes the first one's threshold.
H and VOUT ring by up to 90 uV for about 0.4 us and come back within 3 uV of where they were. Run
S's own droop.dat shows the same ring in VOUT, up to 80 uV. "Run T", `signoff sim signoff/pdh.toml
droop --corner tt,ss_cold,ff_hot -j 3` on commit 2fcb2ed, printed the droop rows of run P (+1.16,
+0.60 and +1.20 uV/us) and drew the datasheet's droop curve; in its windows VOUT rings by up to
about 80 uV once in the 1.0 V hold at tt, once in each hold at ff_hot and not at ss_cold (within 3
uV). Beyond the switching of the sense inverters, the cause was not looked into. READY also rises
for 1 to 3 ns at 0.55 us in runs S and T, during VDDD's ramp with RST_N low; that was not looked into either.
