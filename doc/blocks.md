# pdh: blocks, ports and conventions

The plan's block table made concrete for the first cut (issue 2). One block a file; leaf cells are
xschem schematics in xschem/NAME.sch with a symbol xschem/NAME.sym whose pin order is the port order
below; `make netlists` writes build/xschem/NAME.spice with the kit's xschemrc.

## Conventions

- Supplies: VDDA = {vdd} (3.0 to 3.6 V), VSSA = 0; VDDD = {vdd_dig} (1.62 to 1.98 V), VSSD = VSSA.
- Every analog device is g5v0d10v5 (sky130_fd_pr__nfet_g5v0d10v5, __pfet_g5v0d10v5). Resistors are
  the kit's poly resistors (res_high_po family), capacitors cap_mim_m3_1. No ideal element inside a
  block. No m= on anything that must mismatch independently: scale W or nf, or repeat the device.
- Junction areas: the kit symbols' ad/as/pd/ps formulas are kept on every transistor.
- Bias: each analog block has one port `ib`. pdh_bias sinks a fixed current out of that port (an
  NMOS mirror output), so inside each block `ib` is the drain of a diode-connected PMOS from vdda,
  from which the block mirrors what it needs. Currents sunk from each block's `ib`:
  op-amp 5 uA, trim DAC 1 uA, buffer 5 uA, comparator 2 uA, VRST 2 uA.
  The bench feeds IBIAS = 5 uA into pdh_bias's `ibias` port (into an NMOS diode to vssa).
- Logic levels in the 3.3 V domain are 0 / VDDA from the up-shifters (pdh_lsup: out and outb).

## Ports

| cell | ports (in order) | function |
|---|---|---|
| pdh_opamp | vdda vssa inp inn h ib trim_l trim_r cal calb preset trk sense | folded cascode, PMOS pair; high-impedance node X drives M5 (PMOS, source vdda) through a switch; M6 fixed-gate PMOS cascode from M5 to h; Cc from h into the X-side folding node trim_r (indirect Miller; taken at h, not at VOUT, so that the buffer is outside the compensation loop; the regulated cascode pins that node, so Cc stays on it in every mode); cal = 1 (CAL and HOLD) clamps M5's gate to vdda and lets only the replica see X; preset = 1 ties X to the replica's trip level; sense = 1 (vdda) when X is below the trip level (the op-amp sees inp above inn: the trim code is still too low); trim_l and trim_r are the two folding nodes, where the trim DAC's currents enter; trk = 1 (TRACK, from frzb) turns on a keep-alive sink of about 2 nA on h, so that M5 never quite turns off at baseline and X stays in range; in CAL a current of about 70 nA enters trim_l, so that CAL trims for an input offset near -1.6 mV: the systematic overshoot of M5 turning off, at loop release and at the peak, taken out in advance (sized from the typical capture run; see docs/failures.md F11) |
| pdh_trimdac | vdda vssa ib t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 out_l out_r | 7-bit binary current steering into the two folding nodes; tN = 1 steers bit N to out_r, else to out_l; a half unit fixed on out_l so that code 64 gives equal currents |
| pdh_inswitch | vdda vssa a b vbl sel selb | sel = 1: b = a (series gate on, shunt off); sel = 0: b = vbl |
| pdh_rstsw | h vrst rst vssa | NMOS switch h to vrst, on while rst = 1; its gate falls slowly so that the loop takes over M5's current before it opens |
| pdh_vrst | vdda vssa vbl ib vrst | vrst = vbl - 20 mV from a kit resistor and a bias current; holds with up to 2 uA flowing in from h |
| pdh_buffer | vdda vssa in fb out ib | PMOS-input follower amplifier: in is its (+) input, fb its (-) input, which pdh_top ties to out (unity follower); fb is a port so that the buffer bench can break the loop there. In 0.3 to 1.3 V at vdda 3.0 V; drives the ADC's 2 pF, Cc and the op-amp and comparator inputs |
| pdh_comp | vdda vssa inp inn out ib | continuous-time comparator: out = 1 (vdda) when inp < inn - Vthr, Vthr 5 to 8 mV built in |
| pdh_lsup | vdda vddd vss in out outb | cross-coupled 1.8 to 3.3 V shifter; out follows in, outb its complement |
| pdh_lsdn | vddd vss in out | g5v0d10v5 inverter on vddd: out = not in, 0 to vddd |
| pdh_bias | vdda vssa ibias ib_op ib_dac ib_buf ib_cmp ib_vrst | NMOS mirror of the bench's IBIAS; each ib_* sinks its block's current |

## Signals of the logic (rtl/pdh_cal.sv, on VDDD)

| signal | meaning |
|---|---|
| clk, rst_n | clock (1 MHz nominal) and asynchronous reset, active low |
| cal_cmp | from the op-amp's sense through pdh_lsdn and an inverter: 1 = X below trip = the code is still too low, keep the bit |
| ready_raw | from the comparator through pdh_lsdn and an inverter: 1 = input below the held value |
| hold_rst | 1 = clear the held value (RESET), 0 = TRACK |
| trim[6:0] | trim code, 64 at reset |
| cal | 1 in CAL, and in HOLD once READY is latched: M5's gate clamped off, SWF to VBL |
| preset | 1 in the first clock of each bit in CAL |
| rst | 1 in CAL and RESET: the reset switch is on |
| frz | 1 when SWI must take VBL: CAL, RESET, and once READY is latched |
| ready | latched peak-ready: set by ready_raw once CAL_DONE, cleared only by hold_rst (and rst_n) |
| cal_done, cal_err | CAL ended with a code / the search never saw both answers |
