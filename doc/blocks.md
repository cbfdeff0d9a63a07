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
  2 uA, comparator 2 uA, VRST 2 uA, from the bench's IBIAS of 5 uA.
- Logic levels in the 3.3 V domain are 0 / VDDA from the up-shifters (pdh_lsup: out and outb).

## Ports

| cell | ports (in order) | function |
|---|---|---|
| pdh_opamp | vdda vssa inp inn h ib trim_l trim_r cal calb preset trk sense | folded cascode with a PMOS pair (tail 10 uA, 9.4 uA in each folding branch) and regulated NMOS cascodes, whose boost amplifiers have a gain that is flat above a few MHz (a PMOS load in series with a MIM); node X drives M5 through a transmission gate, M6 (fixed-gate PMOS cascode) from M5 to h; a standing sink of 4 uA on M5's drain in every mode, so M5 never runs below it and only the excess reaches h, and a clamp that holds M5's drain a few hundred mV below M6's turn-on while M5 is off; Cc (2.9 pF) from h into trim_r; cal = 1 clamps M5's gate to vdda and lets only the replica see X, which trips at the standing current; preset = 1 ties X to the trip level and auto-zeroes the first sense inverter; sense = 1 when X is below the trip level (code still too low); trk = 1 turns on the keep-alive sink of 0.4 to 0.6 nA on h |
| pdh_trimdac | vdda vssa ib t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf out_l out_r | 7-bit current steering into the folding nodes; bit k is one device of 2^k units (W=2 L=10, about 9.4 nA each, mult = m); tN = 1 steers bit N to out_r; two half units (each two units in series) on out_l, one fixed and one steered to out_r by thalf = 1, so code 64 is exactly zero with thalf = 0 and thalf = 1 adds half a step; a step is 0.28 to 0.29 mV at the input |
| pdh_inswitch | vdda vssa a b vbl sel selb | sel = 1: b = a; sel = 0: b = vbl (SWI on VIN, SWF on VOUT) |
| pdh_rstsw | h vrst rst wk vssa | NMOS reset switch to vrst: a strong leg (rst, about 5 kOhm) and a weak leg (wk, 2.5 MOhm of poly with its switch on the vrst side) |
| pdh_vrst | vdda vssa vbl ib vrst | vrst = vbl - 20 mV from a kit resistor and a bias current |
| pdh_buffer | vdda vssa in fb out ib | single-stage PMOS-input follower; fb is tied to out in pdh_analog and is a port so that the buffer bench can break the loop |
| pdh_comp | vdda vssa inp inn out ib | continuous-time comparator: out = 1 when inp < inn - Vthr, Vthr 5 to 8 mV built in |
| pdh_lsup | vdda vddd vss in out outb | cross-coupled 1.8 to 3.3 V shifter |
| pdh_lsdn | vddd vss in out | g5v0d10v5 inverter on vddd: out = not in |
| pdh_bias | vdda vssa ibias ib_op ib_dac ib_buf ib_cmp ib_vrst | NMOS mirror of the bench's IBIAS |
| pdh_core | vdda vssa vin vbl vout swf inn h ib_op ib_dac t6..t0 tb6..tb0 thalf tbhalf cal calb preset frz frzb sense | op-amp, Ch (10 pF), trim DAC, SWI and SWF; swf (SWF's output) and inn are tied in pdh_analog, so that the loop bench can break the loop there on the drawn core too |
| pdh_analog | vdda vssa vin vbl vout swf inn h ibias t6..t0 tb6..tb0 thalf tbhalf cal calb preset frz frzb rst wk sense ready_a | pdh_core, buffer, comparator, reset switch, VRST and bias |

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
| normal_cal | RST_N, CAL at five offsets from -17.4 to +15.2 mV, one 0.5 V pulse | CAL_DONE exactly 8 K + NRST + NTAPER + 2 clocks after RST_N; each code within one step of the model's null; READY after the peak, held within 1 mV; READY cleared by HOLD_RST |
| stuck_low, stuck_high | cal_cmp forced to 0, then to 1 | CAL_ERR with code 0 or 127, no CAL_DONE, no READY for a pulse |
| pulse_in_cal | a 0.8 V pulse 15 us after RST_N | the code and CAL_DONE's clock as without it, READY low |
| hold_rst_in_rise | HOLD_RST rising 1 us into a 0.5 V pulse; ready_raw high as HOLD_RST falls; HOLD_RST released 0.8 us into a rise | no READY for the cut pulse; READY set exactly at the second clock after HOLD_RST falls; the mid-rise pulse held within 1 mV |
| second_pulse | a 0.8 V pulse 2.5 us after the first peak, before HOLD_RST | READY kept, held value moved by less than 1 mV |
| clock_stopped | CLK stopped as CAL_DONE rises, and again in HOLD after a later READY | the pulse held with READY while CLK is stopped; READY and the held value kept in HOLD; CLK restarted before each HOLD_RST |
| rst_n_again | RST_N in HOLD, then again in the middle of CAL | outputs cleared at once; a full new CAL to the same code |

The flow's Yosys recodes the sequencer's state one-hot, in seven registers. In the flow, CLK is
constrained at 10 MHz, ten times its nominal rate, because every path is a few nanoseconds long.
Every input is timed as launched by CLK. The sequencer samples hold_rst in several registers at
once, and the release of rst_n reaches every register, so both must change away from the rising
edge of CLK. Setup and hold are repaired and timed at ss_n40C_1v60 and ff_n40C_1v95 together,
with a 5% derate on every delay and a hold margin of 0.1 ns. The READY latch is clocked by
ready_raw through a gate and is left untimed, because it is asynchronous by design. flow/report.tcl
reads the routed database and fails when a clock has no source pin or when any other register is
unclocked. Its violations are detailed routing's markers, unrouted nets, antenna violations and
the items of KLayout's DRC of the final GDS (the platform's deck, run on one thread). The script
also runs both Icarus benches on the routed netlist with the kit's functional cell models. It
fails unless the reset test shows no unknown output and the RTL's outputs at every falling clock
edge, and the testbench inside the model shows no failure. The reset test reads no parameter of
pdh_cal, and the testbench takes the clock counts from benches/pdh_cal_counts.sv, which prints
them from the RTL, so that the same files run on the netlist. The testbench judges every output
10 ns after the edge that moves it, because the cell models give each register 1 ns.
