# Real-number model

pdh_rnm (model/pdh_rnm.sv) has the ports of pdh_top without the supplies: VIN, VBL and VOUT as
reals, CLK, RST_N and HOLD_RST in, READY, CAL_DONE, CAL_ERR and TRIM[6:0] out. It instantiates the
unchanged calibration logic (rtl/pdh_cal.sv), so CAL runs the same search as on transistors, and it
runs in Icarus (`iverilog -g2012`, ports declared `input var real` and `output var real`).

## Equations

The op-amp's input-referred offset in TRACK against the trim code is

    offset = OFFSET_64 + TRIM_STEP (TRIM - 64) + HALF_UNIT trim_half + GAIN_ERROR (VIN - VBL)

and cal_cmp is offset > 0 (the code is still too low), because CAL nulls the same offset that TRACK
settles at. The loop from the input to VOUT is 1 / (1 + TAU s + TAU TAU_TURNOFF s^2): the error
VIN + offset - VOUT passes a first-order lag of TAU_TURNOFF, and its positive part over TAU is the
slope that M5 gives H. M5 charges only, and is clamped off in CAL and HOLD (cal). In TRACK the
keep-alive sink adds KEEPALIVE_SLOPE, and DROOP acts in every mode. The strong and weak reset legs
pull H towards VBL - VRST_DROP with time constants of 50 ns and 25 us. VOUT is H + BUFFER_OFFSET.
READY's comparator gives ready_raw = 1 when VIN < VOUT - COMPARATOR_THRESHOLD, after
COMPARATOR_DELAY.

For a semi-Gaussian whose curvature at the peak is a (4 A / tp^2, 0.5 V/us^2 at 0.5 V), this gives
a held value of the peak plus the trim residual, minus the lag a TAU^2 / 2, plus the turn-off
overshoot a TAU TAU_TURNOFF, less the keep-alive sink's share until READY.

## Parameters

The model bench (`signoff sim signoff/pdh.toml model --corner CORNER`, model/model_bench.py)
simulates four block decks on the drawn core's merged extraction at the corner, with nominal
devices:

- offset: VOUT - VIN in TRACK at the baseline for codes 48, 64 and 80, at 64 with the half unit,
  and at 0.8 V; the buffer's VOUT - H and VBL - VRST.
- loop: the closed loop at 3 % of the maximum charging current and 0.8 V, broken at the op-amp's
  (-) input. 1/T = TAU s + B s^2 at 20 and 200 kHz, and TAU_TURNOFF = B / TAU.
- leak: the current into H held at 0.8 V with M5 clamped, keep-alive sink on and off, over the
  drawn 10 pF.
- comparator: the threshold from a dc sweep with VOUT's side at 0.8 V, and the delay to the
  down-shifter for an input falling at 0.1 V/us.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OFFSET_64 (mV) | +0.0096 | +0.0028 | +0.0160 |
| TRIM_STEP (mV a code) | -0.2288 | -0.2141 | -0.2093 |
| HALF_UNIT (mV) | -0.1183 | -0.1101 | -0.1090 |
| TAU (ns) | 39.9 | 41.4 | 35.7 |
| TAU_TURNOFF (ns) | 29.4 | 26.8 | 31.6 |
| KEEPALIVE_SLOPE (uV/us) | -40.9 | -47.1 | -34.0 |
| DROOP (uV/us) | -0.007 | -0.020 | -0.403 |
| COMPARATOR_THRESHOLD (mV) | 6.79 | 7.35 | 6.07 |
| COMPARATOR_DELAY (ns) | 270 | 269 | 266 |
| BUFFER_OFFSET (mV) | 5.83 | 5.71 | 5.87 |

GAIN_ERROR is below 1e-5 at every corner. The model's defaults are the tt column.

## Agreement

The bench then runs the model in Icarus and the whole circuit on transistors (the capture bench's
pulse of 0.5 V, CAL from power-up) and prints held_diff_mv, the model's held value minus the
transistors', for the model_match row. A run takes about 45 s, most of it the whole-circuit
transient beside the block decks.

| corner | trim code, model / transistors | held - peak, model / transistors (mV) | held_diff_mv |
|---|---|---|---|
| tt | 64 / 64 | +0.192 / +0.227 | -0.045 |
| ss_cold | 64 / 64 | +0.119 / +0.163 | -0.053 |
| ff_hot | 64 / 64 | +0.257 / +0.268 | -0.020 |

The model has no limit cycle at the baseline (design failures, F40 and F63), and its nominal trim
DAC has no bit mismatch. Its linearity sweep and calibration statistics are `make model-linearity`
and `make model-calibration` (doc/model_linearity.md, doc/model_calibration.md).

## Planted fault

The up-shifters of trim bits 6 and 5 crossed in pdh_top (tests/faults/trim_msb_swapped.patch) are
a slip that no block deck passes through, because each drives the trim DAC directly. The
transistors' search then ends at code 96, 32 codes from the null, while the model calibrates to 64.
Applied by hand and run with the model bench, it gave held_diff_mv of +7.72, +6.95 and +8.00 mV at
tt, ss_cold and ff_hot, so model_match fails at every corner.
