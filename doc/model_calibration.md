# Model calibration statistics

The real-number model runs CAL on 1000 dice a corner. Each die adds an input offset drawn from a normal distribution (Python's random.gauss, seed 1) with the corner's sigma to the nominal offset that the model bench measured; the trim DAC's steps are the nominal ones. The pedestal is VOUT - VBL 10 us into TRACK with the input at baseline. The model has no limit cycle at baseline, so these pedestals are the trim residual and the keep-alive sink's share alone. The figures are the model's, not the transistors'.

Made by `make model-calibration` on 2026-12-23.

| corner | offset sigma (mV) | CAL_ERR | no CAL_DONE | false READY | pedestal mean (mV) | sigma | min | max | 1 % to 99 % | within 0.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.70 | 0 of 1000 | 0 | 0 | +0.0004 | 0.0670 | -0.1121 | +0.1165 | -0.1108 to +0.1154 | 1000 of 1000 |
| ss_cold | 2.89 | 0 of 1000 | 0 | 0 | +0.0014 | 0.0615 | -0.1058 | +0.1077 | -0.1041 to +0.1047 | 1000 of 1000 |
| ff_hot | 2.33 | 0 of 1000 | 0 | 0 | +0.0039 | 0.0601 | -0.1015 | +0.1077 | -0.0998 to +0.1057 | 1000 of 1000 |

Trim codes found, in bins of 8 codes:

| codes | tt | ss_cold | ff_hot |
|---|---|---|---|
| 24 to 31 | 5 | 13 | 1 |
| 32 to 39 | 16 | 27 | 14 |
| 40 to 47 | 62 | 72 | 58 |
| 48 to 55 | 158 | 152 | 157 |
| 56 to 63 | 244 | 228 | 254 |
| 64 to 71 | 238 | 208 | 254 |
| 72 to 79 | 188 | 168 | 189 |
| 80 to 87 | 72 | 93 | 61 |
| 88 to 95 | 14 | 31 | 12 |
| 96 to 103 | 3 | 8 | 0 |
