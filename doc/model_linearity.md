# Model linearity sweep

The real-number model (model/pdh_rnm.sv) with each corner's parameters from the model bench holds 100 CR-RC^4 pulses of 2 us peaking time, log-spaced from 15 mV to 1.0 V above the 0.3 V baseline, after its own CAL. Each value is read 1 us after READY and at least 1.5 us after the peak, and HOLD_RST clears it for 5 us. The INL is the endpoint fit over all amplitudes. The figures are the model's, not the transistors'.

Made by `make model-linearity` on 2026-12-23.

| corner | INL (mV) | largest held - peak (mV) | at amplitude (mV) | held - peak at 15 mV | at 1.0 V | READY missed |
|---|---|---|---|---|---|---|
| tt | 0.034 | +0.394 | 1000.0 | -0.049 | +0.394 | 0 |
| ss_cold | 0.042 | +0.259 | 1000.0 | -0.072 | +0.259 | 0 |
| ff_hot | 0.026 | +0.515 | 1000.0 | -0.027 | +0.515 | 0 |

Held minus peak (mV) at every tenth amplitude:

| amplitude (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 15.0 | -0.049 | -0.072 | -0.027 |
| 22.9 | -0.032 | -0.051 | -0.013 |
| 35.0 | -0.017 | -0.036 | +0.001 |
| 53.6 | -0.003 | -0.023 | +0.015 |
| 81.9 | +0.013 | -0.009 | +0.034 |
| 125.1 | +0.034 | +0.007 | +0.059 |
| 191.2 | +0.064 | +0.029 | +0.095 |
| 292.2 | +0.106 | +0.059 | +0.149 |
| 446.6 | +0.170 | +0.104 | +0.229 |
| 682.6 | +0.266 | +0.171 | +0.351 |
| 1000.0 | +0.394 | +0.259 | +0.515 |
