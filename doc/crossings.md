# Crossings

The specification's ranges allow supply, temperature and passive spreads in combinations that the
three sign-off corners do not cover. Each block's shortest bench was run by hand at four of them,
on commit b82553e with the drawn core's merged extraction (the other blocks schematic, nominal
devices), with the configuration benches/crossings.toml, which has no rows of its own. The run took
62 s on 4 cores.

`signoff sim benches/crossings.toml capture loop inner buffer leak temperature --corner
ss_cold_hv,ff_hot_lv,tt_rc_high,tt_rc_low --samples 0 -j 4`: ss at VDDA 3.6 V and -20 C, ff at 3.0 V
and 70 C, and tt with resistors and capacitors both high and both low. The inner bench runs the
op-amp's own cell with the extraction's wiring as capacitors.

| bench, figure | ss_cold_hv | ff_hot_lv | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| capture, held - peak (mV) | +0.09 | +0.35 | +0.20 | +0.24 |
| capture, ready_ok | 1 | 1 | 1 | 1 |
| loop, pm at 9.2 uA (deg) | 61.2 | 51.8 | 60.7 | 53.1 |
| loop, pm at 3 % (deg) | 53.4 | 42.3 | 53.0 | 43.5 |
| loop, pm at 1 % (deg) | 45.9 | 32.5 | 45.2 | 34.1 |
| loop, tau at 3 % (ns) | 40.0 | 38.1 | 44.5 | 35.4 |
| inner, lowest margin over 100 to 1 % (deg) | 48.3 | 50.3 | 47.6 | 50.0 |
| buffer, pm (deg) | 67.2 | 70.5 | 67.9 | 70.0 |
| leak, net current out of H (pA) | 472 | 321 | 401 | 401 |
| temperature, shift -20 to 70 C, nominal devices (mV) | +0.003 | +0.004 | +0.004 | +0.004 |

Every run finished, and every locked row's figure is met at the four crossings. As at the
sign-off corners on the extracted core, the loop's 3 % and 1 % margins (stretch rows) fall below
45 deg where the devices are fast or the passives low, and tau at 3 % exceeds its 40 ns stretch
row with the passives high (44.5 ns). The temperature bench at nominal devices shows only the
systematic shift; its spread under mismatch is in the temperature row of the full run.
