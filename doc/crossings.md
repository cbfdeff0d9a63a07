# Crossings

The specification's ranges allow supply, temperature and passive spreads in combinations that the
three sign-off corners do not cover. Each block's shortest bench was run by hand at four of them,
on commit b6e9f0c (schematic, nominal devices), with the configuration benches/crossings.toml, which
has no rows of its own. The run took 51 s on 4 cores.

`signoff sim benches/crossings.toml capture loop inner buffer leak temperature --corner
ss_cold_hv,ff_hot_lv,tt_rc_high,tt_rc_low --samples 0 -j 4`: ss at VDDA 3.6 V and -20 C, ff at 3.0 V
and 70 C, and tt with resistors and capacitors both high and both low.

| bench, figure | ss_cold_hv | ff_hot_lv | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| capture, held - peak (mV) | -0.12 | +0.08 | -0.07 | +0.02 |
| capture, ready_ok | 1 | 1 | 1 | 1 |
| loop, pm at 9.2 uA (deg) | 70.4 | 63.3 | 70.1 | 64.3 |
| loop, pm at 3 % (deg) | 67.7 | 60.0 | 67.4 | 61.0 |
| loop, pm at 1 % (deg) | 66.1 | 57.7 | 65.7 | 58.8 |
| inner, lowest margin over 100 to 1 % (deg) | 51.3 | 51.1 | 49.8 | 52.1 |
| buffer, pm (deg) | 67.2 | 70.5 | 67.9 | 70.0 |
| leak, net current out of H (pA) | 472 | 321 | 401 | 402 |
| temperature, shift -20 to 70 C, nominal devices (mV) | -0.002 | -0.002 | -0.002 | -0.002 |

Every run finished, and every figure meets the row that the same bench's figure has at the three
corners. The crossings add no miss. The temperature bench at nominal devices shows only the
systematic shift; its spread under mismatch is in the temperature row of the full run.
