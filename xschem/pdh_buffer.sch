v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_buffer: single-stage PMOS-input follower, 1:4 pair into a 1:4 degenerated NMOS mirror;
out is the only high-impedance node, so the load is the dominant pole} -300 -640 0 0 0.3 0.3 {}
T {Loop gain = gm(M2) x Zout: M2 carries 4/5 of the tail, and the 1/5 of M1 comes back x4 through M3 and M4.
Pair bulk on vdda: the body effect lifts the tail, so M1 stays saturated at in = 0.3 V.} -300 -560 0 0 0.2 0.2 {}
T {MB0: ib diode, 2 uA from pdh_bias; L = 4,
so the tail copy holds over its 0.45 to 2 V drop} -260 -370 0 0 0.18 0.18 {}
T {MB1: tail 22 uA (W x12 of MB0), 24.3 uA in all at tt; returns the 2 pC
that the ADC's 2 pF takes at full scale in about 90 ns, and its crossover
(23 MHz) keeps the main loop's margin, which the follower's lag sets} 340 -390 0 0 0.18 0.18 {}
T {M1: (+) input, one unit, 4.4 uA (a fifth of the tail), weak inversion (W/L = 110);
W*L = 110 um2 sets most of the offset (1.1 mV sigma);
W no larger, its drain loads dm} -300 -30 0 0 0.18 0.18 {}
T {M2a to M2d: (-) input, 4 units of the size of M1;
gm2 is the loop Gm} 1720 -110 0 0 0.18 0.18 {}
T {M3: mirror diode, short and small, so the pole of the
mirror stays near 65 MHz (5x the crossover); with R3
its mismatch reaches the input x0.2} -300 60 0 0 0.18 0.18 {}
T {M4a to M4d: mirror output, 4 units of M3,
sink the current of M2 at out} 1720 60 0 0 0.18 0.18 {}
T {R3: 22 um (about 23 kOhm), 0.10 V at M1's 4.4 uA; halves the
offset weight of the mirror, leaves M4 0.2 V at out = 0.3 V (at 35 um
with the 22 uA tail M4 left saturation there: VOUT - H 7.7 mV at VBL)} -300 260 0 0 0.18 0.18 {}
T {R4a to R4d: 4 units of R3, so R4 = R3/4} 1720 260 0 0 0.18 0.18 {}
T {Cl: 1.5 pF on out; 64.6 deg or more with 0.3 pF of inputs alone, the worse
load (run L), 76.4 deg or more with the ADC's 2 pF as well. A larger Cl makes the ADC's dip shallower but
slows the follower inside the main loop (5 pF: 34 deg at ff_hot)} 2140 140 0 0 0.18 0.18 {}
N -300 -420 380 -420 {}
N -300 380 2100 380 {}
N 20 -330 20 -420 {}
N 20 -300 20 -330 {}
N 320 -330 320 -420 {}
N 320 -300 320 -330 {}
N -300 -250 20 -250 {}
N 20 -250 20 -270 {}
N 60 -300 60 -250 {}
N 60 -250 20 -250 {}
N 60 -300 280 -300 {}
N 320 -270 320 -230 {}
N 320 -230 620 -230 {}
N 620 -230 920 -230 {}
N 920 -230 1220 -230 {}
N 1220 -230 1520 -230 {}
N 320 -110 320 -230 {}
N 320 -80 450 -80 {}
N -300 -80 280 -80 {}
N 320 -50 320 50 {}
N 360 80 360 20 {}
N 360 20 320 20 {}
N 320 80 190 80 {}
N 320 110 320 230 {}
N 320 290 320 380 {}
N 300 260 280 260 {}
N 360 80 580 80 {}
N 620 -110 620 -230 {}
N 620 -50 620 50 {}
N 620 110 620 230 {}
N 620 290 620 380 {}
N 620 -80 750 -80 {}
N 620 80 750 80 {}
N 600 260 580 260 {}
N 580 -80 580 -160 {}
N 580 80 580 190 {}
N 920 -110 920 -230 {}
N 920 -50 920 50 {}
N 920 110 920 230 {}
N 920 290 920 380 {}
N 920 -80 1050 -80 {}
N 920 80 1050 80 {}
N 900 260 880 260 {}
N 880 -80 880 -160 {}
N 880 80 880 190 {}
N 580 -160 880 -160 {}
N 580 190 880 190 {}
N 620 0 920 0 {}
N 620 130 920 130 {}
N 1220 -110 1220 -230 {}
N 1220 -50 1220 50 {}
N 1220 110 1220 230 {}
N 1220 290 1220 380 {}
N 1220 -80 1350 -80 {}
N 1220 80 1350 80 {}
N 1200 260 1180 260 {}
N 1180 -80 1180 -160 {}
N 1180 80 1180 190 {}
N 880 -160 1180 -160 {}
N 880 190 1180 190 {}
N 920 0 1220 0 {}
N 920 130 1220 130 {}
N 1520 -110 1520 -230 {}
N 1520 -50 1520 50 {}
N 1520 110 1520 230 {}
N 1520 290 1520 380 {}
N 1520 -80 1650 -80 {}
N 1520 80 1650 80 {}
N 1500 260 1480 260 {}
N 1480 -80 1480 -160 {}
N 1480 80 1480 190 {}
N 1180 -160 1480 -160 {}
N 1180 190 1480 190 {}
N 1220 0 1520 0 {}
N 1220 130 1520 130 {}
N 580 -160 560 -160 {}
N 1520 0 2100 0 {}
N 2100 0 2200 0 {}
N 2100 0 2100 170 {}
N 2100 230 2100 380 {}
N -300 440 -240 440 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -300 0 1 {name=MB0 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MB1 W=48 L=4 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -80 0 0 {name=M1 W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -80 0 0 {name=M2a W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -80 0 0 {name=M2b W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -80 0 0 {name=M2c W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -80 0 0 {name=M2d W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 80 0 1 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=M4a W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=M4b W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 80 0 0 {name=M4c W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 80 0 0 {name=M4d W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 260 0 0 {name=R3 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 260 0 0 {name=R4a L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 260 0 0 {name=R4b L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 260 0 0 {name=R4c L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 260 0 0 {name=R4d L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=Cl model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {iopin.sym} -300 -420 0 1 {name=p0 lab=vdda}
C {iopin.sym} -300 380 0 1 {name=p1 lab=vssa}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=in}
C {ipin.sym} -300 440 0 0 {name=p3 lab=fb}
C {opin.sym} 2200 0 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -250 0 1 {name=p5 lab=ib}
C {lab_wire.sym} 470 -230 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 450 -80 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 320 0 0 1 {name=l3 sig_type=std_logic lab=dm}
C {lab_pin.sym} 190 80 0 0 {name=l4 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 320 180 0 1 {name=l5 sig_type=std_logic lab=s3}
C {lab_pin.sym} 280 260 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 750 -80 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 750 80 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 260 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1050 -80 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1050 80 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 260 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1350 -80 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1350 80 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 260 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1650 -80 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1650 80 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 260 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 -160 0 0 {name=l19 sig_type=std_logic lab=fb}
C {lab_wire.sym} 770 130 0 0 {name=l20 sig_type=std_logic lab=s4}
C {lab_pin.sym} -240 440 0 1 {name=l21 sig_type=std_logic lab=fb}
