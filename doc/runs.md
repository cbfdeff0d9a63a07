# Runs made by hand, outside CI

These benches are too long for CI or have no row of their own. Each was run on commit 2c70462
(schematic, nominal devices), after the loop redesign, and the figures below are copied from what
it printed. The first decision-time run, on commit d808111 before the redesign, is kept beside it,
because K was chosen from it.

## CAL decision time (R1, D1)

`signoff sim signoff/pdh.toml decision --corner tt,ss_cold,ff_hot -j 3` (8 s) starts X from each
rail with the input half a step (0.15 mV) from the null and prints the time the sense output needs
to settle.

| corner | from below (us) | from above (us) | decision_us | d808111, decision_us |
|---|---|---|---|---|
| tt | 0.002 | 0.047 | 0.047 | 0.45 |
| ss_cold | 0.001 | 0.033 | 0.033 | 0.13 |
| ff_hot | 0.002 | 0.068 | 0.068 | 1.64 |

We chose K = 5 clocks a decision at 1 MHz from the first run: the 4 us after the preset clock is
twice the worst 1.64 us at ff_hot. CAL then takes 7 bits and the rounding decision, 40 clocks, and
TRACK begins 46 clocks after RST_N. With the trip diode and the replica at the standing current the
decision is 25 times faster, so K could fall to 2, as the review asked (K <= 4), once the extracted
core's decision time is known; the extraction of the older op-amp had decided slowly (33 us from
above at tt) because of the wiring on the sense node.

## Power-up in both orders (R7)

`signoff sim signoff/pdh.toml powerup --corner ss_cold,ff_hot --at vdda_first=0,1 -j 4` (50 s).

| corner | order | CAL_DONE | CAL_ERR | held - peak, 0.5 V pulse |
|---|---|---|---|---|
| ss_cold | VDDD and RST_N before VDDA | 0 | 1 | no pulse held (READY never rises) |
| ss_cold | VDDA first | 1 | 0 | -0.07 mV |
| ff_hot | VDDD and RST_N before VDDA | 0 | 1 | no pulse held (READY never rises) |
| ff_hot | VDDA first | 1 | 0 | +0.04 mV |

With the logic released before VDDA the search sees one answer only, CAL_ERR rises and CAL_DONE
stays low, as the datasheet order requires; powerup_ok is 1 in all four runs.

Crossings are in their own note.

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
