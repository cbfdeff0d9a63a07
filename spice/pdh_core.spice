* pdh_core: the analog core of the peak detect and hold, hand-written above its xschem leaf cells.
* Op-amp, hold capacitor Ch, trim DAC, and the input switches SWI and SWF. This is the part drawn
* in Magic later (issue 2 of the plan's order of work); until then H carries an estimated wire load.
*
* Modes (docs/blocks.md): frz = 1 puts VBL on the op-amp's (+) input (CAL, RESET, HOLD);
* cal = 1 puts VBL on its (-) input, clamps M5 and opens Cc (CAL, HOLD).
.subckt pdh_core vdda vssa vin vbl vout h ib_op ib_dac
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 cal calb preset frz frzb sense
* SWI: VIN in TRACK, VBL otherwise
xswi vdda vssa vin inp vbl frzb frz pdh_inswitch
* SWF: VOUT (the buffer, so its offset is inside the loop) except in CAL and HOLD
xswf vdda vssa vout inn vbl calb cal pdh_inswitch
xop vdda vssa inp inn h ib_op trim_l trim_r cal calb preset frzb sense pdh_opamp
xdac vdda vssa ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 trim_l trim_r pdh_trimdac
* Ch: 10 pF of MIM, 70 um square, bottom plate to vssa; kT/C is 20 uV
xch h vssa sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
* Estimated wire load on H (schematic only, until the core is drawn): 60 um of metal to the buffer,
* the reset switch and Cc
cwh h vssa 15f
.ends
