# pdh: self-calibrating peak detect and hold, SKY130

pdh is product IP for the spectroscopy channel of a handheld gamma-ray spectrometer. It captures
the peak of a 2 us semi-Gaussian (CR-RC^4) shaper pulse, 15 mV to 1.0 V above a 0.3 V baseline,
and holds it to 1 mV (one LSB of the 10-bit ADC that follows) until the ADC has read it. At
start-up a successive-approximation search nulls the op-amp's offset with the output buffer
inside the loop. All analog blocks are 3.3 V g5v0d10v5 devices; the calibration logic is
sky130_fd_sc_hd at 1.8 V. In the whole-circuit benches the logic's RTL runs in Icarus inside
ngspice (XSPICE d_cosim) behind kit buffers; every analog block is transistors.

```
 VIN --+--[SWI]--(+) OPAMP (folded cascode, PMOS pair) X --[M5]--[M6]--+-- H --[Ch 10 pF]-- VSSA
       |   VBL--'   trim DAC -> folding nodes    Cc: H -> folding node |
       |          (-)<--[SWF]--+                 M5 clamp, X preset,   +--[RST strong | weak]-- VRST
       |                       |                 replica sense (CAL)   |   keep-alive sink (TRACK)
       |                       +---------------------------------------+--[BUF]--+-- VOUT -> ADC
       +---------------------------(+)[CMP](-)-----------------------------------+
                                       ready_raw -> pdh_cal (SAR, reset taper, READY latch) -> READY
```

Blocks, ports and the logic's signals: doc/blocks.md. The design review's findings and where each
is answered: doc/design_review.rst. Design failures and their fixes: doc/failures.md. Runs made by
hand outside CI (decision time, power-up orders): doc/runs.md. The crossings of supply,
temperature and passives outside the three corners: doc/crossings.md.

## Results

Every whole-circuit bench simulates the drawn core (op-amp, Ch, trim DAC, SWI and SWF) from its
Magic extraction with parallel devices merged (layout/merge_devices.py); the buffer, comparator,
reset switch, VRST, bias and shifters are schematic, and the logic's RTL is co-simulated. Run P is
`.ci/run` (`make test`) on a clean clone of commit e139f3a: tt, ss_cold and ff_hot, 10 mismatch
samples a corner for the pedestal rows and 30 seeds for the comparator's, the model, logic and
flow benches, and the four faults, 28 min 8 s on 8 cores (134 core-minutes). pdh.toml ended
SIGNOFF OPEN, with every failure in signoff/pending, and pdh_core.toml SIGNOFF PASS. The full
table with every corner is written into build/signoff/pdh/spec/table.md. Runs L (1ef5132) and I
(9394c77) are earlier circuits, and their figures stand only where a document names them.

Pictures: doc/plots/capture_tt.png is the capture at tt of run H (extracted core), drawn by
tools/plot_capture.py; the datasheet's curves (doc/datasheet.md) are drawn by
tools/plot_datasheet.py from run P's sign-off folder and the model's records, the droop curve
from run T (the droop bench alone at three corners, in the runs made by hand);
doc/plots/pdh_core_layout.png is the drawn core of commit b82553e, drawn by layout/plot_layout.py
from build/layout/pdh_core.gds.

The real-number model (model/pdh_rnm.sv) and its bench are described in doc/model.md. Its records, too long for CI, are `make model-linearity` (doc/model_linearity.md, 100 amplitudes a corner) and `make model-calibration` (doc/model_calibration.md, 1000 offset draws a corner); their figures are the model's.

| row | limit | tt / ss_cold / ff_hot (run P, extracted core) | status |
|---|---|---|---|
| function (held - peak, 0.5 V, read on the ADC's capacitor) | +-1.0 mV | -0.18 / -0.16 / -0.23 mV | met |
| function_full_scale (project): ADC's sample of a 1.0 V pulse - the shaper's peak, acquisition 1, 1.6 and 4 us after READY | +-1.0 mV | +0.13..+0.26 / +0.09..+0.17 / +0.16..+0.36 mV | met |
| function_ready | 1 | 1 / 1 / 1 | met |
| inl (endpoint fit, 8 amplitudes, static 2 pF) | 1.0 mV | 0.212 / 0.201 / 0.248 mV | met |
| pedestal after CAL, 10 samples a corner, read 60 us after CAL_DONE | +-1.5 mV (stretch 0.5) | -0.27..+0.19 mV over the 30 | met, stretch met |
| pedestal before trim | reported | -4.13..+7.43 mV over the 30 | |
| droop at 70 C, 10 us from 4.5 us after the peak | +-10 uV/us (stretch 2) | +1.16 / +0.60 / +1.20 uV/us | met, stretch met |
| noise, 1 kHz to 1 MHz (.noise estimate), M5 at the maximum charging current, 9.2 uA; at the keep-alive current, the state in which the peak is held, not given | 200 uV | 42.9 / 38.8 / 46.6 uV | met |
| held value's total noise, tracking part (M5 at 9.2 uA) and VOUT in HOLD into the ADC (project, E5) | 200 uV (stretch 150) | 77.1 / 67.9 / 85.6 uV | met, stretch met |
| phase_margin at 9.2 uA | 45 deg | 58.6 / 60.7 / 55.1 deg | met |
| power at tt | 300 uW | 277.5 uW | met |
| power at tt, IBIAS -5 % / +5 % (project, E2) | 300 uW | 263.9 / 291.2 uW | met |
| power at tt against its budget (project, E2) | 255 uW | 277.5 uW | missed, pending (F88) |
| power at every corner (project, reported) | 340 uW | 277.5 / 247.9 / 311.6 uW | |
| buffer_phase_margin, the worse of the ADC's capacitor connected and not | 60 deg | 64.9 / 64.8 / 64.7 deg | met |
| ADC settling to 0.5 mV, 0.5 V pulse (project, E1) | 300 ns | 87 / 80 / 91 ns | met |
| ADC settling to 0.5 mV, 1.0 V pulse (project, E1) | 300 ns | 155 / 160 / 132 ns | met |
| cascode headroom, M7a, M7b, M4b at full charging current (project, E3) | 100 mV | 321.6 / 126.5 / 357.2 mV | met |
| READY comparator threshold: sigma, 30 seeds; 4.5-sigma range (project, E4) | 0.9 mV; 2 to 12 mV | - / 0.76 / 0.71 mV; 4.7 to 11.5, 2.6 to 9.0 mV | met |
| READY after a 15 mV peak with the threshold at 12 mV (project, E4) | 6 us | 3.70 / 3.63 / 3.72 us | met |
| loop margin at 10 %, RESET (project, stretch) | 45 deg | 54.2 / 57.0 / 50.5; 59.3 / 61.3 / 56.6 deg | met |
| loop margin at 3 %, 1 % (project, stretch) | 45 deg | 50.5 / 53.8 / 46.3; 42.6 / 46.9 / 37.4 deg | 1 % missed (stretch) |
| loop tau at 3 % (project, stretch) | 40 ns | 49.8 / 51.7 / 46.5 ns | missed (stretch) |
| inner loop margin at 100 to 1 % (project, op-amp cell with the extracted wiring) | 45 deg | 50.3 deg at worst | met |
| max_error (project): held - peak, 8 amplitudes | +-1.0 mV | -0.24 / -0.20 / -0.30 mV | met |
| linearity_ready (project): READY for each of the 8 pulses in time | 1 | 1 / 1 / 1 | met |
| CAL against TRACK offset (project, C1) | +-0.2 mV | +0.00003 / +0.00018 / -0.00034 mV | met |
| trim DAC bits, half unit (project, C4, R1) | 2 %, 0.05 LSB | 1.13 / 1.11 / 1.16 %; 0.009 / 0.008 / 0.011 LSB | met |
| hand-over after CAL (project, D4) | 50 nA, 2 fC | 1.8 / 2.4 / 1.1 nA; +0.04 / -0.78 / +1.11 fC | met |
| sequence (project): second pulse, READY latch, TRACK mid-rise, 50 mV after 1.0 V, 15 mV after HOLD_RST | +-1.0 mV | every case within -0.31 to -0.06 mV | met |
| sequence: READY in time in cases E, F and G | 1 | 1 at every corner | met |
| sequence case C: HOLD_RST of 1.7 us released before the peak; READY in time | +-1.0 mV, 1 | -416.8 / -419.5 / -412.1 mV; 0 | missed (a case outside the datasheet), pending |
| pedestal settled (project) | 10 uV/us | 27 of 30 samples outside (-32 to +145 uV/us), a cycle of about 0.1 mV at baseline | missed, pending (F40, F80) |
| code error (project) | 0 | 3 of 30 (ss_cold samples 4 and 8, ff_hot sample 5) | missed, pending (F91) |
| temperature shift, -20 to 70 C (project, reported) | | -0.80 to +1.34 mV over 30 samples | |
| model_match (model held - transistor held, 0.5 V) | +-1.0 mV | +0.60 / +0.46 / +0.75 mV | met; the model's turn-off term no longer describes the circuit (F133) |
| logic_bench: failures of the Icarus testbench, RTL inside the model | 0 | 0 | met |
| logic_reset: output bits unknown after RST_N in Icarus | 0 | 0 | met |
| flow_setup, flow_hold: routed worst slack at ss_n40C_1v60 and ff_n40C_1v95, 5 % derate, CLK constrained at 10 MHz | 0 ns | +4.341 ns, +0.174 ns | met |
| flow_routed: routing, DRC and antenna violations | 0 | 0 | met |
| flow_edges, flow_decisions: lost states and split decisions, HOLD_RST, RST_N and cal_cmp swept across CLK, SDF at both Liberty corners | 0 | 0, 0 | met |

The logic rows run once, with no corner (benches logic and flow).

The trim range is 63 steps of 0.301, 0.271 and 0.324 mV either side of code 64, about +-19.0,
+-17.1 and +-20.4 mV at tt, ss_cold and ff_hot (model bench, extracted core, the parameters of the
model calibration record at e139f3a). The pedestal before trim in the table above lies inside it
at every corner, and no sigma of the offset is given (datasheet, Electrical characteristics). One
capture run alone takes 47, 52 and 49 s at tt, ss_cold and ff_hot on the extracted core
(`signoff sim signoff/pdh.toml capture --corner CORNER`, commit b82553e).

## Timing

| quantity | value |
|---|---|
| CLK | 1 MHz; it must run during CAL and from HOLD_RST's rise until one clock into TRACK, and may stop after that and in HOLD |
| RST_N release | at least 20 us after VDDA, VDDD and IBIAS are up (the trim DAC's bias settles in about 15 us) |
| CAL | 7 bits and a rounding decision of K = 4 clocks each (a preset clock and three to decide), then 2 clocks of strong reset, 2 of weak leg and one dead clock: TRACK and CAL_DONE at the 38th rising edge of CLK after RST_N (8K + 6, counted from the sequencer in rtl/pdh_cal.sv; the pedestal bench reads CAL_DONE at 37.55 us after RST_N on commit 212fc45) |
| HOLD_RST | at least 5 us; released at least 7 us after the peak of a full-scale pulse, and after the ADC has read |
| after HOLD_RST rises | strong leg at once, then 2 clocks of strong leg and 2 of weak leg from the next clock |
| after HOLD_RST falls | the weak leg opens at once; TRACK begins at the next clock (0 to 1 us), and READY is armed one clock later |
| pulses held | a pulse whose peak comes after TRACK entry; a TRACK that begins 1 us into a 0.5 V rise is held (sequence case G) |
| READY | the datasheet's READY delay row: 0.50 to 0.64 us after a 1.0 or 0.5 V peak, up to 2.6 us after a 15 mV peak (extracted, run P) |
| read | at least 1 us after READY; VOUT still rises until about 4 us after READY (the datasheet's VOUT settling row) |
| baseline after CAL or HOLD_RST | VOUT can stand up to 1.1 mV above its pedestal when TRACK begins and falls back at 25 to 35 uV/us; 60 us after CAL_DONE or HOLD_RST's fall it lies within its pedestal's cycle of about 0.1 mV (drawn core, F80) |
| rerunning CAL | the trimmed pedestal moves by up to 1.18 mV from -20 to 70 C (30 samples, runs H and I), about 13 uV/C at worst; pulse RST_N after a temperature change of more than 20 C, which keeps the 1.5 mV row (0.26 mV of drift on a trimmed pedestal of 0.40 mV at worst) |

## The two commands

    make demo     # the main job: the whole circuit at typical calibrates and captures a 0.5 V pulse;
                  # prints the trim code, the peak and the held value, and draws build/demo_capture.png
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

Both build what they need first (`make`: xschem netlists of the leaf cells, the logic synthesised
by Yosys onto sky130_fd_sc_hd and written as a kit-cell SPICE netlist, its Icarus builds, and the
drawn core from Magic). `.ci/run` installs the Python packages and calls `make test`.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with
ngspice, xschem, Yosys, Icarus, Magic, netgen and KLayout, and the SKY130 kit in $PDK_ROOT. signoff
judges every figure against the locked rows in signoff/pdh.limits.toml; only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## Layout of the repository

    xschem/       leaf cells (schematic and symbol), the source of each block
    spice/        pdh_core, pdh_analog and pdh_top, hand-written levels above the leaf cells, and
                  the co-simulated logic's boundary
    rtl/          pdh_cal.sv (calibration logic), its synthesis script and make rules
    model/        pdh_rnm.sv (real-number model around pdh_cal), its Icarus benches, the model
                  bench (model_bench.py and its block decks) and sweep.py (linearity, calibration)
    layout/       pdh_core.tcl (the drawn core, Magic), its make rules, the core's leakage bench,
                  coupling.py (coupling of every net to one net, from an extracted netlist),
                  merge_devices.py (parallel transistors of the extraction merged, for the
                  whole-circuit runs on the drawn core)
    benches/      plain ngspice decks, their fixtures, inl.py (endpoint-fit INL), the pedestal
                  bench's logic wrapper, crossings.toml for the by-hand crossings, kitcells.toml for the by-hand capture with
                  the logic as kit cells, and the logic's
                  Icarus reset test and testbench with their runner (logic_bench.sh)
    flow/         the logic through the stock OpenROAD flow: run_flow.sh (which also runs the
                  logic's Icarus benches on the routed netlist), its configuration and SDC, and
                  report.tcl (routed slack and violations)
    signoff/      pdh.toml and pdh_core.toml (benches, cells, rows, faults), pdh.limits.toml
                  (locked), pending
    tests/        short tests of the project's own measurements, their cases, and the faults
    tools/        netlist_to_spice.py (logic netlist), plot_capture.py, schematic_compare.py (the
                  leaf cells against another commit by netgen, `make schematic-compare`, outside CI)
    doc/          blocks, schematics, design review, failures, runs, plots
