pdh oppoint: operating-point table of the bias currents and the signal path's saturation margins
* The op-amp's leaf cell with its surroundings in the core (bias, trim DAC at code 64, SWI, SWF,
* Ch), the buffer closing the loop through SWF, and the comparator and VRST on their bias pins, in
* TRACK at VIN = 0.8 V. The cells are the schematics, which the drawn core matches by LVS; the
* extraction's wiring is not in this dc point. The bench sinks M5's charging current from H: the
* full-slew current, which charges Ch, Cc and the wiring (13.9 uA at ss_cold), split into Ch's
* share to ground and Cc's share from H into trim_r, where it flows in the folding branch.
* Prints each bias current in uA and, for each device of the signal path, Vds - Vdsat in mV
* (margin_DEVICE_mv), the smallest as op_margin_min_mv and buf_margin_min_mv, and that of M7a, M7b
* and M4b as cascode_margin_mv. A second operating point without the charging current gives the
* quiescent figures (_quiet).
.param vdd=3.3
.param ich_a=11.2u icc_a=2.7u

vdda vdda 0 {vdd}
ibias vdda ibias_pin 5u
vbl vbl_src 0 0.3
rbl vbl_src vbl 50
vin vin_src 0 0.8
rsrc vin_src vin 1k

* MODE LEVELS: TRACK
vcal cal 0 0
vcalb calb 0 {vdd}
vfrz frz 0 0
vfrzb frzb 0 {vdd}
vpreset preset 0 0
vrst rst 0 0
vwk wk 0 0

* CODE 64
vt6 t6 0 {vdd}
vtb6 tb6 0 0
vt5 t5 0 0
vtb5 tb5 0 {vdd}
vt4 t4 0 0
vtb4 tb4 0 {vdd}
vt3 t3 0 0
vtb3 tb3 0 {vdd}
vt2 t2 0 0
vtb2 tb2 0 {vdd}
vt1 t1 0 0
vtb1 tb1 0 {vdd}
vt0 t0 0 0
vtb0 tb0 0 {vdd}
vthalf thalf 0 0
vtbhalf tbhalf 0 {vdd}

* BLOCKS, BIAS PINS THROUGH AMMETERS
xbias vdda 0 ibias_pin ib_op_m ib_dac_m ib_buf_m ib_cmp_m ib_vrst_m pdh_bias
vmop ib_op ib_op_m 0
vmdac ib_dac ib_dac_m 0
vmbuf ib_buf ib_buf_m 0
vmcmp ib_cmp ib_cmp_m 0
vmvrst ib_vrst ib_vrst_m 0
xswi vdda 0 vin inp vbl frzb frz pdh_inswitch
xswf vdda 0 vout inn vbl calb cal pdh_inswitch
xop vdda 0 inp inn h ib_op trim_l trim_r cal calb preset frzb sense x pdh_opamp
xdac vdda 0 ib_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf trim_l trim_r pdh_trimdac
xch h 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xbuf vdda 0 h vout vout ib_buf pdh_buffer
xcmp vdda 0 vin vout ready_a ib_cmp pdh_comp
xrst h vrst rst wk 0 pdh_rstsw
xvrst vdda 0 vbl ib_vrst vrst pdh_vrst

* FULL-SLEW CHARGING CURRENT
ich h 0 {ich_a}
icc h trim_r {icc_a}

.control
op
* BIAS CURRENTS (uA)
let ib_op_ua = i(vmop)*1e6
let ib_dac_ua = i(vmdac)*1e6
let ib_buf_ua = i(vmbuf)*1e6
let ib_cmp_ua = i(vmcmp)*1e6
let ib_vrst_ua = i(vmvrst)*1e6
let tail_ua = abs(@m.xop.xmt.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let nref_ua = abs(@m.xop.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let pcas_ua = abs(@m.xop.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let p6_ua = abs(@m.xop.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let sink_l_ua = abs(@m.xop.xm3a.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let sink_r_ua = abs(@m.xop.xm3b.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let branch_l_ua = abs(@m.xop.xm4a.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let branch_r_ua = abs(@m.xop.xm4b.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let boost_a_ua = abs(@m.xop.xmgm.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let boost_b_ua = abs(@m.xop.xmgl.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let standing_ua = abs(@m.xop.xms.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let m5_ua = abs(@m.xop.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let pair_l_ua = abs(@m.xop.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let pair_r_ua = abs(@m.xop.xm2.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let gm_pair_us = (@m.xop.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xop.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm])*0.5e6
let top_l_ua = abs(@m.xop.xm7a.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let top_r_ua = abs(@m.xop.xm7b.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let keep_ref_na = abs(@m.xop.xmkb.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let clamp_ref_na = abs(@m.xop.xmcb.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let keep_sink_na = abs(@m.xop.xmk1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let clamp_na = abs(@m.xop.xmnc.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9

let dac_unit_na = abs(@m.xdac.xb0.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let dac_total_ua = dac_unit_na*128/1000
let vrst_diode_ua = abs(@m.xvrst.xmn0.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let vrst_sink_ua = abs(@m.xvrst.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvrst.xms2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvrst.xms3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvrst.xms4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xvrst.xms5.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let buf_tail_ua = abs(@m.xbuf.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let buf_in_ua = abs(@m.xbuf.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let buf_fb_ua = abs(@m.xbuf.xm2a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xbuf.xm2b.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xbuf.xm2c.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xbuf.xm2d.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let cmp_tail_ua = abs(@m.xcmp.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let cmp_out_ua = abs(@m.xcmp.xm6.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let idd_ua = -i(vdda)*1e6
let power_uw = idd_ua*v(vdda)
print ib_op_ua ib_dac_ua ib_buf_ua ib_cmp_ua ib_vrst_ua
print tail_ua nref_ua pcas_ua p6_ua sink_l_ua sink_r_ua branch_l_ua branch_r_ua
print boost_a_ua boost_b_ua standing_ua m5_ua dac_unit_na dac_total_ua vrst_diode_ua vrst_sink_ua
print pair_l_ua pair_r_ua gm_pair_us top_l_ua top_r_ua keep_ref_na clamp_ref_na keep_sink_na clamp_na
print buf_tail_ua buf_in_ua buf_fb_ua cmp_tail_ua cmp_out_ua idd_ua power_uw

* SATURATION MARGINS (mV): |Vds| - |Vdsat|
* op-amp
let margin_mt_mv = (abs(@m.xop.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m1_mv = (abs(@m.xop.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m2_mv = (abs(@m.xop.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m3a_mv = (abs(@m.xop.xm3a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xm3a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_m3b_mv = (abs(@m.xop.xm3b.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xm3b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_m4a_mv = (abs(@m.xop.xm4a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xm4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_m4b_mv = (abs(@m.xop.xm4b.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xm4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_m7a_mv = (abs(@m.xop.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m7b_mv = (abs(@m.xop.xm7b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm7b.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m8a_mv = (abs(@m.xop.xm8a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm8a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m8b_mv = (abs(@m.xop.xm8b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm8b.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m5_mv = (abs(@m.xop.xm5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m6_mv = (abs(@m.xop.xm6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_mga_mv = (abs(@m.xop.xmga.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xmga.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_mgb_mv = (abs(@m.xop.xmgb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xmgb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_mgm_mv = (abs(@m.xop.xmgm.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xmgm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_mgl_mv = (abs(@m.xop.xmgl.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xmgl.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
print margin_mt_mv margin_m1_mv margin_m2_mv margin_m3a_mv margin_m3b_mv margin_m4a_mv
print margin_m4b_mv margin_m7a_mv margin_m7b_mv margin_m8a_mv margin_m8b_mv margin_m5_mv
print margin_m6_mv margin_mga_mv margin_mgb_mv margin_mgm_mv margin_mgl_mv
* op-amp bias branches, off the signal path
let margin_mn1_mv = (abs(@m.xop.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_mn2_mv = (abs(@m.xop.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_mb1_mv = (abs(@m.xop.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_ms_mv = (abs(@m.xop.xms.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let p6_below_vdda_v = v(vdda) - v(xop.p6)
let pcas_below_vdda_v = v(vdda) - v(xop.pcas)
print margin_mn1_mv margin_mn2_mv margin_mb1_mv margin_ms_mv p6_below_vdda_v pcas_below_vdda_v
let op_margin_min_mv = margin_mt_mv
let op_margin_min_mv = (op_margin_min_mv + margin_m1_mv - abs(op_margin_min_mv - margin_m1_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m2_mv - abs(op_margin_min_mv - margin_m2_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m3a_mv - abs(op_margin_min_mv - margin_m3a_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m3b_mv - abs(op_margin_min_mv - margin_m3b_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m4a_mv - abs(op_margin_min_mv - margin_m4a_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m4b_mv - abs(op_margin_min_mv - margin_m4b_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m7a_mv - abs(op_margin_min_mv - margin_m7a_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m7b_mv - abs(op_margin_min_mv - margin_m7b_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m8a_mv - abs(op_margin_min_mv - margin_m8a_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m8b_mv - abs(op_margin_min_mv - margin_m8b_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m5_mv - abs(op_margin_min_mv - margin_m5_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_m6_mv - abs(op_margin_min_mv - margin_m6_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_mga_mv - abs(op_margin_min_mv - margin_mga_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_mgb_mv - abs(op_margin_min_mv - margin_mgb_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_mgm_mv - abs(op_margin_min_mv - margin_mgm_mv))/2
let op_margin_min_mv = (op_margin_min_mv + margin_mgl_mv - abs(op_margin_min_mv - margin_mgl_mv))/2
* buffer
let margin_buf_mb1_mv = (abs(@m.xbuf.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_buf_m1_mv = (abs(@m.xbuf.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_buf_m2a_mv = (abs(@m.xbuf.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_buf_m3_mv = (abs(@m.xbuf.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbuf.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let margin_buf_m4a_mv = (abs(@m.xbuf.xm4a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbuf.xm4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
print margin_buf_mb1_mv margin_buf_m1_mv margin_buf_m2a_mv margin_buf_m3_mv margin_buf_m4a_mv
let buf_margin_min_mv = margin_buf_mb1_mv
let buf_margin_min_mv = (buf_margin_min_mv + margin_buf_m1_mv - abs(buf_margin_min_mv - margin_buf_m1_mv))/2
let buf_margin_min_mv = (buf_margin_min_mv + margin_buf_m2a_mv - abs(buf_margin_min_mv - margin_buf_m2a_mv))/2
let buf_margin_min_mv = (buf_margin_min_mv + margin_buf_m3_mv - abs(buf_margin_min_mv - margin_buf_m3_mv))/2
let buf_margin_min_mv = (buf_margin_min_mv + margin_buf_m4a_mv - abs(buf_margin_min_mv - margin_buf_m4a_mv))/2
let x_v = v(x)
let h_v = v(h)
let cascode_margin_mv = (margin_m7a_mv + margin_m7b_mv - abs(margin_m7a_mv - margin_m7b_mv))/2
let cascode_margin_mv = (cascode_margin_mv + margin_m4b_mv - abs(cascode_margin_mv - margin_m4b_mv))/2
print x_v h_v op_margin_min_mv buf_margin_min_mv cascode_margin_mv

* QUIESCENT: M5 AT THE STANDING CURRENT
alter ich dc = 0
alter icc dc = 0
op
let x_quiet_v = v(x)
let m5_quiet_ua = abs(@m.xop.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let margin_m8b_quiet_mv = (abs(@m.xop.xm8b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xop.xm8b.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1000
let margin_m4b_quiet_mv = (abs(@m.xop.xm4b.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xop.xm4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))*1000
let gm_pair_quiet_us = (@m.xop.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xop.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm])*0.5e6
let idd_quiet_ua = -i(vdda)*1e6
let power_quiet_uw = idd_quiet_ua*v(vdda)
print x_quiet_v m5_quiet_ua margin_m8b_quiet_mv margin_m4b_quiet_mv gm_pair_quiet_us idd_quiet_ua power_quiet_uw
.endc
.end
