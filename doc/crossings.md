# Crossings

The specification's ranges allow supply, temperature and passive spreads in combinations that the
three sign-off corners do not cover. Each block's shortest bench was run by hand at four of them,
on commit d808111 (schematic, nominal devices), with the configuration benches/crossings.toml,
which has no rows of its own.

`signoff sim benches/crossings.toml capture loop inner buffer leak temperature --corner
ss_cold_hv,ff_hot_lv,tt_rc_high,tt_rc_low --samples 0`: ss at VDDA 3.6 V and -20 C, ff at 3.0 V and
70 C, and tt with resistors and capacitors both high and both low.

| bench, figure | ss_cold_hv | ff_hot_lv | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| capture, held - peak (mV) | +0.43 | +0.85 | +0.54 | +0.69 |
| capture, ready_ok | 1 | 1 | 1 | 1 |
| loop, pm at 9.2 uA (deg) | 68.3 | 60.4 | 67.8 | 61.7 |
| loop, pm at 3 % (deg) | 46.8 | 33.7 | 45.9 | 36.1 |
| loop, pm at 1 % (deg) | 28.4 | 16.6 | 26.9 | 19.0 |
| inner, lowest printed margin (deg) | 47.5 | 34.0 | 37.7 | 45.9 |
| buffer, pm (deg) | 67.2 | 70.5 | 67.9 | 70.0 |
| leak, net current out of H (pA) | 470 | 318 | 399 | 399 |
| temperature, shift -20 to 70 C (mV) | +0.006 | +0.031 | +0.013 | +0.013 |

Every run finished; the capture at ss with 3.6 V, which died in the co-simulation before its fix
(doc/failures.md F17), now completes. The crossings add no new miss: the 3 % and 1 % margins and
the inner loop's margin are short there as at the corners, and are open rows.
