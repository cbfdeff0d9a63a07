# pdh: self-calibrating peak detect and hold, SKY130

pdh is product IP for the spectroscopy channel of a handheld gamma-ray spectrometer: it captures
the peak of a 2 us semi-Gaussian (CR-RC^4) shaper pulse, 15 mV to 1.0 V above a 0.3 V baseline,
and holds it to 1 mV (one LSB of the 10-bit ADC that follows) until the ADC has read it. At
start-up a successive-approximation search nulls the op-amp's offset with the output buffer
inside the loop. All analog blocks are 3.3 V g5v0d10v5 devices; the calibration logic is
sky130_fd_sc_hd at 1.8 V.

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

Schematic, typical corner unless said, from `signoff sim signoff/pdh.toml BENCH --corner tt`
(issue 2, first cut). The full table with every corner is written by `make test` into
spec/table.md; what is not met yet is listed, with its figure, in signoff/pending.

RESULTS_TABLE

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
    signoff/      pdh.toml (benches, cells, project rows), pdh.limits.toml (locked), pending
    tests/        short tests of the project's own measurements
    tools/        netlist_to_spice.py (logic netlist), plot_capture.py, drafting scripts
    docs/         blocks, review table, failures
