# pdh: self-calibrating peak detect and hold, SKY130

pdh is product IP for the spectroscopy channel of a handheld gamma-ray spectrometer: it captures
the peak of a 2 us semi-Gaussian (CR-RC^4) shaper pulse, 15 mV to 1.0 V above a 0.3 V baseline,
and holds it to 1 mV (one LSB of the 10-bit ADC that follows) until the ADC has read it. At
start-up a successive-approximation search nulls the op-amp's offset with the output buffer
inside the loop. All analog blocks are 3.3 V g5v0d10v5 devices; the calibration logic is
sky130_fd_sc_hd at 1.8 V. In the whole-circuit benches the logic's RTL runs in Icarus inside
ngspice (XSPICE d_cosim) behind kit buffers, the plan's fall-back for run time (docs/review.md, R8);
every analog block is transistors.

```
 VIN --+--[SWI]--(+) OPAMP (folded cascode, PMOS pair) X --[M5]--[M6]--+-- H --[Ch 10 pF]-- VSSA
       |   VBL--'   trim DAC -> folding nodes    Cc: H -> folding node |
       |          (-)<--[SWF]--+                 M5 clamp, X preset,   +--[RST]-- VRST = VBL - 20 mV
       |                       |                 replica sense (CAL)   |   keep-alive sink (TRACK)
       |                       +---------------------------------------+--[BUF]--+-- VOUT -> ADC
       +---------------------------(+)[CMP](-)-----------------------------------+
                                       ready_raw -> pdh_cal (SAR, modes, READY latch) -> READY
```

Blocks and ports: docs/blocks.md. Requirements and the plan are the specification and the
architecture of the project's shared documents; the design review's findings and where each is
answered: docs/review.md; design failures and their fixes: docs/failures.md.

## Results

All figures schematic (no block is drawn yet), from the runs named under the table
(issue 2, first cut). `make test` writes the full table with every corner into
build/signoff/pdh/spec/table.md; what is not met yet is listed, with its figure, in signoff/pending.

| row | limit | figure (worst of tt, ss_cold, ff_hot) | status |
|---|---|---|---|
| function_tt: held - peak, 0.5 V, tt | +-1.0 mV | -0.09 mV | met |
| function: the same, every corner | +-1.0 mV | -0.17 to +0.50 mV | met |
| function_ready | 1 | 1 | met |
| inl: endpoint fit, 8 amplitudes | 1.0 mV | 0.12 to 0.49 mV | met |
| max_error (project): held - peak, 8 amplitudes | +-1.0 mV | -0.56 to +0.94 mV | met |
| pedestal, after CAL, 10 samples a corner | +-1.5 mV | -0.56 to +3.4 mV (28 of 30 runs; 2 died in the co-simulation) | missed, pending |
| droop at 70 C, 10 us | +-10 uV/us | +1.6 to +1.7 uV/us (schematic; extracted core not drawn) | met on the schematic |
| noise, 1 kHz to 1 MHz (.noise estimate) | 200 uV | 47.6 to 54.8 uV | met |
| phase_margin at 9.2 uA | 45 deg | 52.2 to 59.4 deg | met |
| phase margin at 10%, 1%, RESET (stretch) | 45 deg | 31 / 19 / 35 deg worst | missed (stretch) |
| power at tt | 300 uW | 207 uW | met |
| buffer_phase_margin | 60 deg | 67.5 to 70.2 deg | met |
| pedestal_ready_quiet (project) | 1 | READY fired in 1 of 28 finished samples | missed, pending |
| sequence (project, tt): second pulse, READY latched, 50 mV after 1.0 V | +-1.0 mV, 1 | -0.07 mV, 1, -0.41 mV | met |
| sequence: HOLD_RST released mid-rise | +-1.0 mV | -10.5 mV | missed, pending |
| model_match, logic_bench, logic_reset, flow_* | | not built (issue 3) | pending |

Run B: `signoff run signoff/pdh.toml` of the commit "Trim DAC of identical unit devices ...", all
rows at tt, ss_cold and ff_hot with 30 pedestal samples, 30 min 34 s on 8 cores (220 core-minutes),
schematic, with the logic's RTL co-simulated. Picture of the capture run at tt (`signoff sim
signoff/pdh.toml capture --corner tt`, schematic, before the DAC change): docs/plots/capture_tt.png.

## The two commands

    make demo     # the main job: the whole circuit at typical calibrates and captures a 0.5 V pulse;
                  # prints the trim code, the peak and the held value, and draws build/demo_capture.png
    make test     # the project's own tests, then `signoff run` on every configuration in signoff/

Both build what they need first (`make`: xschem netlists of the leaf cells, the logic synthesised
by Yosys onto sky130_fd_sc_hd and written as a kit-cell SPICE netlist). `.ci/run` installs the
Python packages and calls `make test`.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), with
ngspice, xschem and Yosys, and the SKY130 kit in $PDK_ROOT. signoff judges every figure against
the locked rows in signoff/pdh.limits.toml; only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

    xschem/       leaf cells (schematic and symbol), the source of each block
    spice/        pdh_core.spice and pdh_top.spice, hand-written levels above the leaf cells
    rtl/          pdh_cal.sv (calibration logic), its synthesis script and make rules
    benches/      plain ngspice decks, their shared fixtures, and inl.py (endpoint-fit INL)
    layout/       pdh_core.tcl (the drawn core, Magic), its make rules, the core's leakage bench,
                  coupling.py (coupling of every net to one net, from an extracted netlist)
    signoff/      pdh.toml (benches, cells, project rows), pdh.limits.toml (locked), pending
    tests/        short tests of the project's own measurements
    tools/        netlist_to_spice.py (logic netlist), plot_capture.py, drafting scripts
    docs/         blocks, review table, failures
