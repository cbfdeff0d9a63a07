* top_fixture: the whole IP (pdh_top) with its bench surroundings, shared by the whole-circuit
* benches. The including deck defines vin_src (the shaper's output, before its 1 kOhm), hold_src
* (HOLD_RST before its kit buffer), and the params tclk, trstn and tcal_end.
* Supplies ramp up in 1 us, VDDA with IBIAS from tvdda and VDDD from tvddd (both 0 unless the deck
* says otherwise); IBIAS 5 uA into the pin; RST_N is released at trstn, after all of them in the
* datasheet's order (R7). CLK runs for the whole run: the logic needs it in CAL and from
* HOLD_RST's rise until TRACK, for the reset taper and the dead time.
* Gear integration: the kit's logic cells carry no parasitic capacitance, and the default
* trapezoidal method mis-clocked their flip-flops (design failures, F8).
* KLU: the extracted core's separate fingers and wiring capacitors make the matrix large enough
* that the default sparse solver's factor and solve take a fifth of the run. No deck on this
* fixture runs .noise, which KLU breaks.
.option method=gear klu
.include ../spice/pdh_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tvdda=0 tvddd=0
vdda vdda 0 pwl(0 0 {tvdda + 1n} 0 {tvdda + 1u} {vdd})
vddd vddd 0 pwl(0 0 {tvddd + 1n} 0 {tvddd + 1u} {vdd_dig})
vssd vssd 0 0
ibias vdda ibias_pin pwl(0 0 {tvdda + 1n} 0 {tvdda + 1u} 5u)
* the baseline from a 50 Ohm reference
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
* the shaper's output resistance
rsrc vin_src vin 1k
* digital inputs with 2 ns edges through kit buffers on VDDD
vclk clk_src 0 pulse(0 {vdd_dig} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vrstn rstn_src 0 pwl(0 0 {trstn} 0 {trstn+2n} {vdd_dig})
xb1 clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2
xb2 rstn_src vssd vssd vddd vddd rst_n sky130_fd_sc_hd__buf_2
xb3 hold_src vssd vssd vddd vddd hold_rst sky130_fd_sc_hd__buf_2
* the ADC's sampling capacitor on VOUT; light loads on the logic's outputs
cadc vout 0 2p
cl1 ready 0 5f
cl2 cal_done 0 5f
cl3 cal_err 0 5f
xdut vdda 0 vddd vssd vin vbl vout ibias_pin clk rst_n hold_rst ready cal_done cal_err
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 pdh_top
