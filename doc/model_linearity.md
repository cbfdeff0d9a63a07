# Model linearity sweep

The real-number model (model/pdh_rnm.sv) with each corner's parameters from the model bench holds 100 CR-RC^4 pulses of 2 us peaking time, log-spaced from 15 mV to 1.0 V above the 0.3 V baseline, after its own CAL, the first 5 us into TRACK. Each value is read 1 us after READY and at least 1.5 us after the peak, and HOLD_RST clears it for 5 us. The INL is the endpoint fit over all amplitudes. The figures are the model's, not the transistors'.

Made by `python3 model/sweep.py linearity --count 100 --output doc/model_linearity.md --parameters tt=build/model/parameters_tt.txt ss_cold=build/model/parameters_ss_cold.txt ff_hot=build/model/parameters_ff_hot.txt` on 2026-12-24 at commit 9440e85. Parameters:

- tt: `build/model/parameters_tt.txt` (sha256 73c05ef327c6)
- ss_cold: `build/model/parameters_ss_cold.txt` (sha256 a92716b2ede8)
- ff_hot: `build/model/parameters_ff_hot.txt` (sha256 d1a784db43c5)

Clock counts from rtl/pdh_cal.sv: K = 4, NRST = 2, NTAPER = 2, so TRACK begins 57.5 us after the start, with RST_N released at 20 us.

| corner | INL (mV) | largest held - peak (mV) | at amplitude (mV) | held - peak at 15 mV | at 1.0 V | READY missed |
|---|---|---|---|---|---|---|
| tt | 0.034 | +0.709 | 1000.0 | -0.037 | +0.709 | 0 |
| ss_cold | 0.044 | +0.525 | 1000.0 | -0.065 | +0.525 | 0 |
| ff_hot | 0.025 | +0.878 | 1000.0 | -0.012 | +0.878 | 0 |

Held minus peak (mV) at every tenth amplitude:

| amplitude (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 15.0 | -0.037 | -0.065 | -0.012 |
| 22.9 | -0.017 | -0.041 | +0.005 |
| 35.0 | +0.001 | -0.023 | +0.022 |
| 53.6 | +0.020 | -0.004 | +0.043 |
| 81.9 | +0.045 | +0.017 | +0.071 |
| 125.1 | +0.080 | +0.045 | +0.112 |
| 191.2 | +0.130 | +0.084 | +0.171 |
| 292.2 | +0.203 | +0.141 | +0.261 |
| 446.6 | +0.315 | +0.226 | +0.396 |
| 682.6 | +0.483 | +0.354 | +0.602 |
| 1000.0 | +0.709 | +0.525 | +0.878 |
