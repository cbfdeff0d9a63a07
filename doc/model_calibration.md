# Model calibration statistics

The real-number model runs CAL on 1000 dice a corner. Each die adds an input offset drawn from a normal distribution (Python's random.gauss, seed 1) with the corner's sigma to the nominal offset that the model bench measured. That sigma is the threshold-only sensitivity estimate on the schematic, which the sign-off's mismatch samples exceed. The trim DAC's steps are the nominal ones. The pedestal is VOUT - VBL 10 us into TRACK with the input at baseline. The model has no limit cycle at baseline, so these pedestals are the trim residual and the keep-alive sink's share alone. The figures are the model's, not the transistors'.

Made by `python3 model/sweep.py calibration --draws 1000 --seed 1 --output doc/model_calibration.md --parameters tt=build/model/parameters_tt.txt ss_cold=build/model/parameters_ss_cold.txt ff_hot=build/model/parameters_ff_hot.txt` on 2026-12-24 at commit e139f3a. Parameters:

- tt: `build/model/parameters_tt.txt` (sha256 442f5313c409)
- ss_cold: `build/model/parameters_ss_cold.txt` (sha256 2a6ec4d2c1a6)
- ff_hot: `build/model/parameters_ff_hot.txt` (sha256 39100364a524)

Clock counts from rtl/pdh_cal.sv: K = 4, NRST = 2, NTAPER = 2, so TRACK begins 57.5 us after the start, with RST_N released at 20 us.

| corner | offset sigma (mV) | CAL_ERR | no CAL_DONE | false READY | pedestal mean (mV) | sigma | min | max | 1 % to 99 % | within 0.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.70 | 0 of 1000 | 0 | 0 | +0.0047 | 0.0859 | -0.1473 | +0.1535 | -0.1440 to +0.1514 | 1000 of 1000 |
| ss_cold | 2.89 | 0 of 1000 | 0 | 0 | +0.0018 | 0.0799 | -0.1338 | +0.1368 | -0.1319 to +0.1353 | 1000 of 1000 |
| ff_hot | 2.33 | 0 of 1000 | 0 | 0 | +0.0899 | 0.0959 | -0.0751 | +0.2593 | -0.0730 to +0.2555 | 1000 of 1000 |

Trim codes found, in bins of 8 codes:

| codes | tt | ss_cold | ff_hot |
|---|---|---|---|
| 32 to 39 | 5 | 14 | 0 |
| 40 to 47 | 30 | 53 | 14 |
| 48 to 55 | 145 | 158 | 104 |
| 56 to 63 | 299 | 259 | 354 |
| 64 to 71 | 315 | 263 | 372 |
| 72 to 79 | 166 | 188 | 144 |
| 80 to 87 | 37 | 55 | 12 |
| 88 to 95 | 3 | 10 | 0 |
