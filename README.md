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

All figures are schematic. The core is drawn and passes its own sign-off (signoff/pdh_core.toml:
DRC, LVS and its leakage row on the extracted core), but signoff/pdh.toml still simulates the
schematic core. Run G (`signoff run` with the drawn core's merged extraction, commit 29692af, the
configuration now kept as benches/extracted.toml) met every transistor row at the three corners
except the pedestal rows, where two of the 30 samples end CAL at code 127; signoff/pending,
extracted-core, gives its figures. Run F is `signoff run signoff/pdh.toml
-j 5` on commit 6df8234: tt, ss_cold and ff_hot, 10 mismatch samples a corner for the pedestal
rows, 11 min 21 s on 5 cores (53 core-minutes). The full table with every corner is written into
build/signoff/pdh/spec/table.md; what is not met stands in signoff/pending.

Pictures: doc/plots/capture_tt.png is the capture at tt drawn by tools/plot_capture.py from
`make demo` on commit 9a258ad (schematic); doc/plots/pdh_core_layout.png
is the drawn core, drawn by layout/plot_layout.py from build/layout/pdh_core.gds.

The real-number model (model/pdh_rnm.sv) and its bench are described in doc/model.md. Its records, too long for CI, are `make model-linearity` (doc/model_linearity.md, 100 amplitudes a corner) and `make model-calibration` (doc/model_calibration.md, 1000 offset draws a corner); their figures are the model's.

| row | limit | tt / ss_cold / ff_hot | status |
|---|---|---|---|
| function (held - peak, 0.5 V) | +-1.0 mV | +0.02 / -0.03 / +0.07 mV | met |
| function_ready | 1 | 1 / 1 / 1 | met |
| inl (endpoint fit, 8 amplitudes) | 1.0 mV | 0.038 / 0.045 / 0.041 mV | met |
| pedestal after CAL, 10 samples a corner | +-1.5 mV (stretch 0.5) | -0.13..+0.07 / -0.11..+0.11 / -0.13..+0.11 mV | met, stretch met |
| pedestal before trim | reported | -6.0..+12.2 / -6.8..+14.0 / -4.6..+9.0 mV | |
| droop at 70 C, 10 us | +-10 uV/us (stretch 2) | -0.29 / -0.24 / -0.44 uV/us | met on the schematic (extracted core pending) |
| noise, 1 kHz to 1 MHz (.noise estimate) | 200 uV | 40.9 / 38.3 / 41.8 uV | met |
| phase_margin at 9.2 uA | 45 deg | 67.4 / 68.6 / 62.6 deg | met |
| power at tt | 300 uW | 293 uW | met |
| buffer_phase_margin | 60 deg | 68.8 / 67.5 / 70.2 deg | met |
| loop margin at 10 %, 3 %, 1 %, RESET (project, stretch) | 45 deg | 56.7 deg or more | met |
| loop tau at 3 % (project, stretch) | 40 ns | 38.4 / 40.1 / 34.2 ns | missed at ss_cold by 0.1 ns |
| inner loop margin at 100 to 1 % (project) | 45 deg | 49.4 / 48.7 / 51.4 deg at worst | met |
| max_error (project): held - peak, 8 amplitudes | +-1.0 mV | -0.12 / -0.10 / +0.23 mV | met |
| CAL against TRACK offset (project, C1) | +-0.2 mV | -0.0001 / +0.0004 / -0.0003 mV | met |
| trim DAC bits, half unit (project, C4, R1) | 2 %, 0.05 LSB | 1.13 / 1.11 / 1.16 %; 0.009 / 0.008 / 0.011 LSB | met |
| hand-over after CAL (project, D4) | 50 nA, 2 fC | 1.4 / 2.1 / 0.7 nA; -1.17 / -1.79 / -0.35 fC | met |
| sequence (project): second pulse, READY latch, TRACK mid-rise, 50 mV after 1.0 V, 15 mV after HOLD_RST | +-1.0 mV | every case within -0.14 to +0.07 mV | met |
| sequence: HOLD_RST of 1.7 us released before the peak, READY in time | +-1.0 mV, 1 | -406 to -423 mV; 0 | missed (a case outside the datasheet), pending |
| pedestal settled, code error (project) | 10 uV/us, 0 | 18 of 30 samples outside (-36 to +44 uV/us); +-1 in 5 of 30 | missed, pending |
| temperature shift, -20 to 70 C (project, reported) | | -1.85 to +1.98 mV over 30 samples | |
| model_match (model held - transistor held, 0.5 V, drawn core's merged extraction) | +-1.0 mV | -0.045 / -0.053 / -0.020 mV | met |
| logic_bench, logic_reset, flow_* | | not built | pending |

## Timing

| quantity | value |
|---|---|
| CLK | 1 MHz; it must run during CAL and from HOLD_RST's rise until one clock into TRACK, and may stop after that and in HOLD |
| RST_N release | at least 20 us after VDDA, VDDD and IBIAS are up (the trim DAC's bias settles in about 15 us) |
| CAL | 7 bits and a rounding decision of 5 clocks each, then 2 clocks of strong reset, 2 of weak leg and one dead clock: TRACK and CAL_DONE 46 clocks after RST_N |
| HOLD_RST | at least 5 us; released at least 7 us after the peak of a full-scale pulse, and after the ADC has read |
| after HOLD_RST rises | strong leg at once, then 2 clocks of strong leg and 2 of weak leg from the next clock |
| after HOLD_RST falls | the weak leg opens at once; TRACK begins at the next clock (0 to 1 us), and READY is armed one clock later |
| pulses held | a pulse whose peak comes after TRACK entry; a TRACK that begins 1 us into a 0.5 V rise is held (sequence case G) |
| READY | about 0.44 us after a 0.5 V peak, up to 2.0 us after a 15 mV peak (capture and linearity, run F) |
| read | at least 1 us after READY |
| rerunning CAL | the trimmed pedestal moves by up to 1.98 mV from -20 to 70 C (30 samples, run F), about 22 uV/C at worst; pulse RST_N after a temperature change of more than 20 C, which keeps the 1.5 mV row (0.44 mV of drift on a trimmed pedestal of 0.13 mV at worst) |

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
                  bench's logic wrapper, and crossings.toml for the by-hand crossings
    signoff/      pdh.toml and pdh_core.toml (benches, cells, rows, faults), pdh.limits.toml
                  (locked), pending
    tests/        short tests of the project's own measurements, their cases, and the faults
    tools/        netlist_to_spice.py (logic netlist), plot_capture.py
    doc/          blocks, design review, failures, runs, plots
