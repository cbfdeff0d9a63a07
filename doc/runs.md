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

## Input offset sigma and the trim range (F78)

A scratch sensitivity run, not kept as a bench: the op-amp's cell with the trim DAC at code 64,
SWI, bias, buffer and reset switch in TRACK as a unity follower at VIN = 0.3 V (schematic, nominal
devices, each corner's models, supply and temperature), with a 0 V source in series with the gate
of every transistor of the op-amp and of the DAC's current sources. Each source was set to 1 mV in
turn (`alter`, then `op`), which gives the input offset's sensitivity S to that device's threshold.
The sigma is the root sum of S times the kit's threshold sigma of each device (8.2 mV um for the
nfet and 12 mV um for the pfet g5v0d10v5, divided by the square root of W L mult).

| top mirror M7a/M7b | tt | ss_cold | ff_hot | M7's share at tt |
|---|---|---|---|---|
| W=40 L=1 (before b82553e) | 4.54 mV | 4.96 mV | 3.69 mV | 3.0 mV each, S = 1.6 |
| W=40 L=2 (b82553e) | 2.70 mV | 2.89 mV | 2.33 mV | 1.6 mV each, S = 1.2 |
| W=20 L=4 (not kept: M7 in triode under the present cascode bias) | 1.71 mV | 1.76 mV | 1.64 mV | 0.54 mV each |

After the resize the pair gives 0.95 mV a device and the folding sinks 0.49 mV; the DAC's bits
0.04 mV or less. The trim range of 63 steps of 0.24 mV (+-15.1 mV) covers 5.2 sigma at ss_cold,
against the 4.5 sigma of the plan. With W=40 L=2, M7's Vdsat is 0.14 to 0.15 V under a Vds of
0.21 to 0.22 V at the three corners.
