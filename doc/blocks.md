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
  block `ib` is the drain of a diode-connected PMOS. Currents: op-amp 5 uA, trim DAC 1 uA, buffer
  5 uA, comparator 2 uA, VRST 2 uA, from the bench's IBIAS of 5 uA.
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
