* SWF's output (swf) and the op-amp's (-) input (inn) are separate ports, tied in pdh_analog, so
* that the loop bench can break the loop there on the drawn core too.
.subckt pdh_core vdda vssa vin vbl vout swf inn h ib_op ib_dac
+ t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf cal calb preset frz frzb sense
* SWI: VIN in TRACK, VBL otherwise
xswi vdda vssa vin inp vbl frzb frz pdh_inswitch
* SWF: VOUT, so the buffer's offset is inside the loop, except in CAL and HOLD
xswf vdda vssa vout swf vbl calb cal pdh_inswitch
* X is brought out as xop_x, the name the extraction gives it, so that a bench probes one name
* on the schematic and on the drawn core.
xop vdda vssa inp inn h ib_op trim_l trim_r cal calb preset frzb sense xop_x pdh_opamp
xdac vdda vssa ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf trim_l trim_r
+ pdh_trimdac
* Ch: 10 pF of MIM, 70 um square, bottom plate to vssa; kT/C is 20 uV
xch h vssa sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
.ends
