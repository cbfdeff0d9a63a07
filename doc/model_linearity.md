# Model linearity sweep

The real-number model (model/pdh_rnm.sv) with each corner's parameters from the model bench holds 100 CR-RC^4 pulses of 2 us peaking time, log-spaced from 15 mV to 1.0 V above the 0.3 V baseline, after its own CAL, the first 5 us into TRACK. Each value is read 1 us after READY and at least 1.5 us after the peak, and HOLD_RST clears it for 5 us. The INL is the endpoint fit over all amplitudes. The figures are the model's, not the transistors'.

Made by `python3 model/sweep.py linearity --count 100 --output doc/model_linearity.md --parameters tt=build/model/parameters_tt.txt ss_cold=build/model/parameters_ss_cold.txt ff_hot=build/model/parameters_ff_hot.txt` on 2026-12-24 at commit e139f3a. Parameters:

- tt: `build/model/parameters_tt.txt` (sha256 442f5313c409)
- ss_cold: `build/model/parameters_ss_cold.txt` (sha256 2a6ec4d2c1a6)
- ff_hot: `build/model/parameters_ff_hot.txt` (sha256 39100364a524)

Clock counts from rtl/pdh_cal.sv: K = 4, NRST = 2, NTAPER = 2, so TRACK begins 57.5 us after the start, with RST_N released at 20 us.

| corner | INL (mV) | largest held - peak (mV) | at amplitude (mV) | held - peak at 15 mV | at 1.0 V | READY missed |
|---|---|---|---|---|---|---|
| tt | 0.035 | +0.766 | 1000.0 | -0.052 | +0.766 | 0 |
| ss_cold | 0.047 | +0.573 | 1000.0 | -0.084 | +0.573 | 0 |
| ff_hot | 0.025 | +0.941 | 1000.0 | -0.022 | +0.941 | 0 |

Held minus peak (mV) at every tenth amplitude:

| amplitude (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 15.0 | -0.052 | -0.084 | -0.022 |
| 22.9 | -0.030 | -0.058 | -0.004 |
| 35.0 | -0.011 | -0.038 | +0.014 |
| 53.6 | +0.010 | -0.018 | +0.037 |
| 81.9 | +0.037 | +0.005 | +0.067 |
| 125.1 | +0.075 | +0.036 | +0.110 |
| 191.2 | +0.129 | +0.079 | +0.175 |
| 292.2 | +0.210 | +0.143 | +0.272 |
| 446.6 | +0.332 | +0.238 | +0.418 |
| 682.6 | +0.518 | +0.381 | +0.642 |
| 1000.0 | +0.766 | +0.573 | +0.941 |
