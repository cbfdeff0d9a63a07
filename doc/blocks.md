# pdh: blocks, ports and conventions

One block a file. Leaf cells are xschem schematics in xschem/NAME.sch with a symbol
xschem/NAME.sym whose pin order is the port order below; `make netlists` writes
build/xschem/NAME.spice with the kit's xschemrc. The levels above them are hand-written SPICE:
spice/pdh_core.spice (the drawn core), spice/pdh_analog.spice (every analog block, with its mode
and trim inputs at VDDA levels) and spice/pdh_top.spice (the IP with its level shifters and logic).

## Conventions

- Supplies: VDDA = {vdd} (3.0 to 3.6 V), VSSA = 0; VDDD = {vdd_dig} (1.62 to 1.98 V), VSSD = VSSA.
- Every analog device is g5v0d10v5. Resistors are the kit's poly resistors, capacitors
  cap_mim_m3_1. No ideal element inside a block, apart from the estimated wire loads that the
  drawn core replaces.
- Matched copies that must mismatch independently are separate instances, or one kit device with
  `mult` and `m` equal (a DAC bit, a mirror ratio). Never m= on a subcircuit of our own.
- Junction areas: the kit symbols' ad/as/pd/ps formulas are kept on every transistor.
- Bias: each analog block has one port `ib`, from which pdh_bias sinks a fixed current; inside the
  block `ib` is the drain of a diode-connected PMOS. Currents: op-amp 2 uA, trim DAC 1 uA, buffer
  2 uA, comparator 1 uA, VRST 2 uA, from the bench's IBIAS of 5 uA.
- Logic levels in the 3.3 V domain are 0 / VDDA from the up-shifters (pdh_lsup: out and outb).

## Ports

| cell | ports (in order) | function |
|---|---|---|
| pdh_opamp | vdda vssa inp inn h ib trim_l trim_r cal calb preset trk sense | folded cascode with a PMOS pair (tail 7 uA, 6.9 uA in each folding branch) and regulated NMOS cascodes, whose boost amplifiers have a gain that is flat above a few MHz (a PMOS load in series with a MIM); node X drives M5 through a transmission gate, M6 (fixed-gate PMOS cascode) from M5 to h; a standing sink of 4 uA on M5's drain in every mode, so M5 never runs below it and only the excess reaches h, and a clamp that holds M5's drain a few hundred mV below M6's turn-on while M5 is off; Cc (2.9 pF) from h into trim_r; cal = 1 clamps M5's gate to vdda and lets only the replica see X, which trips at the standing current; preset = 1 ties X to the trip level and auto-zeroes the first sense inverter; sense = 1 when X is below the trip level (code still too low); trk = 1 turns on the keep-alive sink of 0.34 to 0.47 nA on h |
| pdh_trimdac | vdda vssa ib t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf out_l out_r | 7-bit current steering into the folding nodes; bit k is one device of 2^k units (W=2 L=10, 9.0 to 9.6 nA each, mult = m); tN = 1 steers bit N to out_r; two half units (each two units in series) on out_l, one fixed and one steered to out_r by thalf = 1, so code 64 is exactly zero with thalf = 0 and thalf = 1 adds half a step; a step is 0.28 to 0.34 mV at the input |
| pdh_inswitch | vdda vssa a b vbl sel selb | sel = 1: b = a; sel = 0: b = vbl (SWI on VIN, SWF on VOUT) |
| pdh_rstsw | h vrst rst wk vssa | NMOS reset switch to vrst: a strong leg (rst, about 5 kOhm) and a weak leg (wk, 2.5 MOhm of poly with its switch on the vrst side) |
| pdh_vrst | vdda vssa vbl ib vrst | vrst = vbl - 20 mV from a kit resistor and a bias current |
| pdh_buffer | vdda vssa in fb out ib | single-stage PMOS-input follower; fb is tied to out in pdh_analog and is a port so that the buffer bench can break the loop |
| pdh_comp | vdda vssa inp inn out ib | continuous-time comparator: out = 1 when inp < inn - Vthr, Vthr built in (5.7 mV at ff_hot to 8.0 mV at ss_cold, nominal devices, comparator bench on e139f3a); after the trip a clamp on the first stage's output gives the whole tail to the inp device; the inn device turns off as the tail node falls with VIN, and its gate charge pulls on VOUT until then, about 4 us after READY (run S in the runs made by hand) |
| pdh_lsup | vdda vddd vss in out outb | cross-coupled 1.8 to 3.3 V shifter |
| pdh_lsdn | vddd vss in out | g5v0d10v5 inverter on vddd: out = not in |
| pdh_bias | vdda vssa ibias ib_op ib_dac ib_buf ib_cmp ib_vrst | NMOS mirror of the bench's IBIAS |
| pdh_core | vdda vssa vin vbl vout swf inn h ib_op ib_dac t6..t0 tb6..tb0 thalf tbhalf cal calb preset frz frzb sense | op-amp, Ch (10 pF), trim DAC, SWI and SWF; swf (SWF's output) and inn are tied in pdh_analog, so that the loop bench can break the loop there on the drawn core too |
| pdh_analog | vdda vssa vin vbl vout swf inn h ibias t6..t0 tb6..tb0 thalf tbhalf cal calb preset frz frzb rst wk sense ready_a | pdh_core, buffer, comparator, reset switch, VRST and bias |

## Operating point of the op-amp and the buffer

The bias currents and saturation margins below were printed by the operating-point bench at
commit 823263f, and its lines of the buffer and the comparator and VDDA's current again at commit
1ef5132 (buffer tail 22 uA, R3 and R4 at 22 um; the op-amp unchanged since 823263f):

    signoff sim signoff/pdh.toml oppoint --corner tt,ss_cold,ff_hot -j 2

The cells are the schematics (the drawn core matches them by LVS; its wiring is not in this dc
point). The circuit tracks at VIN = 0.8 V with trim code 64, and the bench draws the full-slew
charging current of 13.9 uA from H (11.2 uA into Ch, 2.7 uA through Cc into trim_r), so M5 carries
that current plus the standing sink's. The quiescent lines come from a second operating point
without that current. Currents are in uA unless marked.

| current | designed | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| op-amp bias pin (pdh_bias) | 2 | 2.00 | 2.00 | 2.01 |
| MT, tail | 7 | 7.00 | 6.82 | 7.16 |
| MB1, into the NMOS reference | 2 | 2.06 | 2.03 | 2.10 |
| M3a, M3b, folding sinks | 12.4 (6 x MN0) | 12.38 | 12.22 | 12.87 |
| M7a, M7b (folding branches) | sink less half the tail and DAC | 6.94 | 6.86 | 7.33 |
| M1 / M2 at full slew (Cc's current unbalances the pair) | | 4.85 / 2.15 | 4.75 / 2.07 | 4.93 / 2.23 |
| MGM, MGL, boost amplifiers | 4 | 4.00 | 3.87 | 4.12 |
| MS, standing sink | 4 | 4.17 | 4.09 | 4.36 |
| MN1 (MPC) / MN2 (MP6) | 1 by W, narrow | 0.94 / 0.93 | 0.86 / 0.85 | 1.04 / 1.03 |
| M5 at full slew / quiescent | 13.9 + standing / standing | 18.07 / 4.08 | 17.99 / 4.08 | 18.26 / 4.19 |
| MKB, keep-alive reference (nA) | | 28.4 | 31.0 | 26.4 |
| MCB, clamp bias (nA) | | 19.5 | 3.3 | 24.1 |
| MK1, keep-alive sink on H (nA) | | 0.41 | 0.47 | 0.34 |
| trim DAC unit (nA) / all 128 units | | 9.30 / 1.19 | 9.01 / 1.15 | 9.55 / 1.22 |
| pair gm, quiescent (uS) | | 59.9 | 64.0 | 56.9 |
| buffer MB1, tail | 22 | 22.38 | 22.16 | 22.52 |
| buffer M1 / M2a to M2d | 1/5 / 4/5 of the tail | 4.50 / 17.88 | 4.46 / 17.70 | 4.53 / 17.99 |
| comparator MB1, tail | 3 | 2.99 | 2.95 | 3.02 |
| VRST diode / sink (the sink is fed from VBL) | 2 / 10 | 2.04 / 9.81 | 2.02 / 9.75 | 2.06 / 9.87 |
| VDDA with IBIAS, quiescent | | 81.3 | 80.2 | 83.2 |

At tt every current is within 5 % of its designed value, except MN1 and MN2, whose W of 1 um
gives 10 % less than half of MN0 (W 2 um); their currents only set the gate voltages of M8 and M6.
At ff_hot MB1 gives 5 % more than MB0 (its Vsd is larger at VDDA = 3.6 V), so every copy of the
NMOS reference runs high with it, MS by 9 %. The buffer's tail is 11.2 times its diode for a W ratio of 12
(fingers of 16 um against one of 4 um); its comment gives the current.

| Vds - Vdsat (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| MT | 969 | 644 | 1295 |
| M1 / M2 | 1156 / 1177 | 1129 / 1148 | 1183 / 1205 |
| M3a, M3b | 405 | 550 | 264 |
| M4a | 1143 | 659 | 1613 |
| M4b at full slew / quiescent | 583 / 1004 | 127 / 525 | 1034 / 1471 |
| M7a / M7b | 322 / 323 | 280 / 281 | 357 / 359 |
| M8a | 443 | 644 | 257 |
| M8b at full slew / quiescent | 1000 / 569 | 1170 / 766 | 833 / 385 |
| M5 at full slew | 175 | 105 | 253 |
| M6 (H at 0.75 V) | 1284 | 1146 | 1431 |
| MGA / MGB | 2018 / 2022 | 2214 / 2223 | 1834 / 1837 |
| MGM / MGL | 981 / 977 | 519 / 510 | 1437 / 1434 |
| MN1 / MN2 / MB1 / MS | 998 / 346 / 1679 / 2080 | 733 / 159 / 1394 / 1958 | 1259 / 535 / 1961 / 2201 |
| buffer MB1 / M1 / M2a / M3 / M4a | 950 / 936 / 1246 / 837 / 528 | 623 / 914 / 1310 / 937 / 541 | 1279 / 963 / 1184 / 742 / 521 |
| X at full slew / quiescent (V) | 1.61 / 2.04 | 1.23 / 1.63 | 2.00 / 2.45 |
| gate of M6 below VDDA (V) | 2.50 | 2.45 | 2.55 |

The budget of 100 mV on M7 and M4b at ss_cold at the full charging current holds with 127 mV (M4b)
and 280 mV (M7a). M5 has the least margin of the signal path, 105 mV at ss_cold.

## Signals of the logic (rtl/pdh_cal.sv, on VDDD)

| signal | meaning |
|---|---|
| clk, rst_n | clock (1 MHz nominal) and asynchronous reset, active low |
| cal_cmp | the op-amp's sense through pdh_lsdn and an inverter: 1 = code still too low, keep the bit |
| ready_raw | the comparator through pdh_lsdn and an inverter: 1 = input below the held value |
| hold_rst | 1 = clear the held value (RESET); its fall opens the weak leg and starts TRACK at the next clock |
| trim[6:0] | trim code, 64 at reset |
| trim_half | 1 in the rounding decision of CAL alone: steers the half unit to out_r (thalf) |
| cal | 1 in CAL, and in HOLD once READY is latched: M5's gate clamped, SWF to VBL |
| preset | 1 in the first clock of each decision in CAL |
| rst | strong reset leg: CAL, the clear after CAL, and from HOLD_RST's rise for 2 clocks after the next clock |
| wk | weak reset leg, on alone for the taper |
| frz | 1 while SWI must take VBL: outside TRACK, and once READY is latched |
| ready | latched peak-ready: set by ready_raw in TRACK once armed, cleared only by hold_rst (and rst_n); armed one clock into TRACK after HOLD_RST, at once after CAL |
| cal_done, cal_err | CAL ended with a code / the search never saw both answers |

## Timing at 1 MHz

| phase | clocks | note |
|---|---|---|
| CAL | 8 decisions x K = 4 | 7 bits, MSB first, then the rounding decision at the found code with trim_half = 1, which adds 1 to the code (at most 127) when the code is still too low; X and the sense node preset in each decision's first clock, the decision at the end of the fourth |
| strong reset | NRST = 2 | after CAL, and from the first clock after HOLD_RST rises (the strong leg is on at once) |
| taper | NTAPER = 2 | weak leg alone: the current into H brought down to the 8 nA that 20 mV drives through 2.5 MOhm |
| weak leg held | until HOLD_RST falls | the weak leg opens as HOLD_RST falls, or at once after CAL |
| dead time | up to the next clock | both legs off before SWI turns to VIN |
| READY armed | 1 | after HOLD_RST only: a rising ready_raw before it is ignored, and a ready_raw already high sets READY as the arm comes |
| TRACK entry | 38 after RST_N | CAL_DONE rises at the 38th rising edge of CLK after RST_N: one edge to enter CAL, 8K for the decisions, NRST + NTAPER and the dead clock (8K + 6) |
| minimum HOLD_RST | 5 us | covers the strong reset and the taper, so TRACK begins 0 to 1 us after HOLD_RST falls |

## Verification and implementation of the logic

The logic is checked in Icarus and laid out by the stock OpenROAD flow (sky130hd). These runs are
digital, so they bear on no transistor corner and sit at tt in the table of rows. The testbench
reads K, NRST and NTAPER from the RTL and the reset test needs none of them, so both follow a
change of those counts.

| run | source | rows |
|---|---|---|
| reset test | benches/pdh_cal_reset_tb.sv, the RTL alone | logic_reset: output bits ever x or z, from one clock after RST_N falls |
| testbench | benches/pdh_cal_logic_tb.sv, the RTL inside model/pdh_rnm.sv | logic_bench: failures over all cases |
| flow | flow/run_flow.sh with flow/config.mk and flow/pdh_cal.sdc | flow_setup, flow_hold, flow_routed |

benches/logic_bench.sh runs both Icarus benches for the bench named logic. The reset test keeps
cal_cmp, ready_raw and hold_rst unknown while RST_N is low, as from shifters still powering up,
then runs CAL with a pseudo-random comparator, a READY, a HOLD_RST and a second RST_N.

The testbench prints the failures of each case:

| case | stimulus | checked |
|---|---|---|
| normal_cal | RST_N, CAL at five offsets from -17.4 to +15.2 mV and at four a quarter step either side of the half codes 50.5 and 80.5, one 0.5 V pulse | CAL_DONE exactly 8 K + NRST + NTAPER + 2 clocks after RST_N; one preset pulse of one clock a decision; each code the nearest to the model's null, exactly; READY after the peak, held within 1 mV; READY cleared by HOLD_RST |
| stuck_low, stuck_high | cal_cmp forced to 0, then to 1 | CAL_ERR with code 0 or 127, no CAL_DONE, no READY for a pulse |
| pulse_in_cal | a 0.8 V pulse 15 us after RST_N | the code and CAL_DONE's clock as without it, READY low |
| hold_rst_in_rise | HOLD_RST rising 1 us into a 0.5 V pulse; ready_raw high as HOLD_RST falls; HOLD_RST released 0.8 us into a rise | no READY for the cut pulse; READY set exactly at the second clock after HOLD_RST falls; the mid-rise pulse held within 1 mV |
| second_pulse | a 0.8 V pulse 2.5 us after the first peak, before HOLD_RST | READY kept, held value moved by less than 1 mV |
| clock_stopped | CLK stopped as CAL_DONE rises, and again in HOLD after a later READY | the pulse held with READY while CLK is stopped; READY and the held value kept in HOLD; CLK restarted before each HOLD_RST |
| reset_legs | a 10 us HOLD_RST that rises and falls between clock edges | rst, wk and frz as HOLD_RST rises, at each of nine rising edges (the strong leg alone for the clock that samples the rise and NRST more, then the weak leg alone), as it falls, and at the next rising edge (TRACK); frz with READY |
| cmp_at_edge | the search led to code 63, the rounding answer changed 10 ns before or 1 ps after its decision edge, both answers first | code 63 or 64 as the answer taken at the edge says |
| rst_n_again | RST_N in HOLD, then again in the middle of CAL | outputs cleared at once; a full new CAL to the same code |

RST_N asserts every register at once and is released by one register at CLK's rise; HOLD_RST
reaches the sequencer through one register alone (hold_q), and cal_cmp reaches one register a
decision (the bit's own, or round_q at the rounding). An edge of any of them near CLK's rise can
therefore move the sequence by a whole clock but cannot split a state or a decision. The legs and
frz still follow HOLD_RST itself at once, so the dead time is kept (doc/failures.md, F100). The
state has a fixed binary encoding (the four states of the reset loop a Gray cycle), kept through
Yosys by fsm_encoding "none": the routed netlist has three state registers, state_q[2:0], and the
two unused codes lead to CAL_ERR. In the flow, CLK is constrained at 10 MHz, ten times its nominal
rate, because every path is a few nanoseconds long. The asynchronous inputs have their path
lengths timed as launched by CLK and no hold or removal check. ready_raw is a clock of its own,
asynchronous to CLK; every path into READY and into the READY latch's clear pin is held within
10 ns of logic (set_max_delay), and the release of that clear is sequenced a clock before the arm
can rise (F104). Setup and hold are repaired and timed at ss_n40C_1v60 and ff_n40C_1v95 together,
with a 5% derate on every delay and a hold margin of 0.2 ns (F101). flow/report.tcl reads the
routed database and fails when a clock has no source pin, when any register is unclocked or any
endpoint unconstrained. Its violations are detailed routing's markers, unrouted nets, antenna
violations and the items of KLayout's DRC of the final GDS (the platform's deck, run on one
thread). The script also runs three Icarus benches on the routed netlist with the kit's
functional cell models. It fails unless the reset test shows no unknown output and the RTL's
outputs at every falling clock edge, and the testbench inside the model shows no failure. The
reset test reads no parameter of pdh_cal, and the testbench takes the clock counts from
benches/pdh_cal_counts.sv, which prints them from the RTL, so that the same files run on the
netlist. The testbench judges every output 10 ns after the edge that moves it, because the cell
models give each register 1 ns. The third, benches/pdh_cal_edges_tb.sv, runs the routed netlist
with the SDF of each Liberty corner and sweeps edges across CLK's rise in 0.05 ns steps over
+-2 ns: RST_N's release (CAL_DONE must rise after the right count of edges, or one more), HOLD_RST's
rise and fall in TRACK (the strong leg on at once, TRACK again on the first or second edge after the
fall and not before, a later peak held with READY), and cal_cmp at the decisions of bit 3 and the
rounding (every register takes the same answer). It prints lost states (rows flow_edges) and split
decisions (flow_decisions).

### Mutants of the logic

Five slips of the logic are kept as patches in tests/mutants, each marked at its top as a deliberate
test bug. `make logic-mutants` (outside CI) applies each to a copy of rtl/, benches/ and model/ in
build/mutants and runs the logic bench there; a mutant is caught when the bench reports failures or
unknown outputs, and a bench that prints neither is an error. The run on the RTL and benches of commit 24b9874 printed:

| mutant | slip | result |
|---|---|---|
| half_held_low | trim_half held at 0, so the rounding decision has no half unit | caught: failures 12, unknown outputs 0, exit 0 |
| preset_never | preset never pulses | caught: failures 12, unknown outputs 0, exit 0 |
| rounding_removed | the rounding decision's answer not applied | caught: failures 5, unknown outputs 0, exit 0 |
| strong_leg_late | the strong leg no longer follows HOLD_RST's rise at once | caught: failures 1, unknown outputs 0, exit 0 |
| track_before_fall | TRACK entered without waiting for HOLD_RST to fall | caught: failures 6, unknown outputs 0, exit 0 |

No mutant survived, and every bench ran (`surviving mutants = 0, mutants whose bench did not run = 0`).
