v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_buffer: single-stage PMOS-input follower, 1:4 pair into a 1:4 degenerated NMOS mirror; out is the only high-impedance node, so the load is the dominant pole} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=fb}
C {opin.sym} -400 -420 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib}
T {Loop gain = gm(M2) x Zout: M2 carries 4/5 of the tail, M1's 1/5 comes back x4 through M3/M4. Pair bulk on vdda: body effect lifts the tail, M1 stays saturated at in = 0.3 V.} -400 -620 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -400 0 0 {name=MB0 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -120 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -80 -430 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -80 -400 0 1 {name=l4 lab=vdda}
T {ib diode, 2 uA from pdh_bias; L=4 so the tail copy holds over its 0.45 to 2 V drop} -60 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=MB1 W=31 L=4 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 520 -430 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=vdda}
T {tail 14.5 uA (W x7.75 of MB0): 16.5 uA in all at tt; rising slew about 3.8 V/us on 3.8 pF} 540 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -250 0 0 {name=M1 W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -220 0 1 {name=l9 lab=dm}
C {lab_pin.sym} -120 -250 0 0 {name=l10 lab=in}
C {lab_pin.sym} -80 -280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -80 -250 0 1 {name=l12 lab=vdda}
T {(+) input, one unit, 2.9 uA: weak inversion (W/L=110); W*L=110 um2 sets most of the offset (1.1 mV sigma); W no larger, its drain loads dm} -60 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=M2a W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l13 lab=out}
C {lab_pin.sym} 480 -250 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 520 -280 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=vdda}
T {(-) input, unit 1 of 4 of M1's size: gm2 = loop Gm} 540 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -250 0 0 {name=M2b W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l17 lab=out}
C {lab_pin.sym} 780 -250 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 820 -280 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 820 -250 0 1 {name=l20 lab=vdda}
T {M2 unit 2 of 4} 840 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -250 0 0 {name=M2c W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1080 -250 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1120 -280 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1120 -250 0 1 {name=l24 lab=vdda}
T {M2 unit 3 of 4} 1140 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -250 0 0 {name=M2d W=110 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1380 -250 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 1420 -280 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1420 -250 0 1 {name=l28 lab=vdda}
T {M2 unit 4 of 4} 1440 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -100 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l29 lab=dm}
C {lab_pin.sym} -120 -100 0 0 {name=l30 lab=dm}
C {lab_pin.sym} -80 -70 0 1 {name=l31 lab=s3}
C {lab_pin.sym} -80 -100 0 1 {name=l32 lab=vssa}
T {mirror diode: short and small, so the mirror's pole stays near 65 MHz (5x the crossover); with R3 its mismatch reaches the input x0.2} -60 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=M4a W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l33 lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=l34 lab=dm}
C {lab_pin.sym} 520 -70 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 520 -100 0 1 {name=l36 lab=vssa}
T {mirror output, unit 1 of 4 of M3: sinks M2's current at out} 540 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=M4b W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 780 -100 0 0 {name=l38 lab=dm}
C {lab_pin.sym} 820 -70 0 1 {name=l39 lab=s4}
C {lab_pin.sym} 820 -100 0 1 {name=l40 lab=vssa}
T {M4 unit 2 of 4} 840 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -100 0 0 {name=M4c W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1080 -100 0 0 {name=l42 lab=dm}
C {lab_pin.sym} 1120 -70 0 1 {name=l43 lab=s4}
C {lab_pin.sym} 1120 -100 0 1 {name=l44 lab=vssa}
T {M4 unit 3 of 4} 1140 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -100 0 0 {name=M4d W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1380 -100 0 0 {name=l46 lab=dm}
C {lab_pin.sym} 1420 -70 0 1 {name=l47 lab=s4}
C {lab_pin.sym} 1420 -100 0 1 {name=l48 lab=vssa}
T {M4 unit 4 of 4} 1440 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 80 0 0 {name=R3 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -80 50 0 1 {name=l49 lab=s3}
C {lab_pin.sym} -80 110 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} -100 80 0 0 {name=l51 lab=vssa}
T {R3 35 um (about 36 kOhm): 0.10 V, halves the mirror's offset weight, leaves M4 0.2 V at out = 0.3 V} -40 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 80 0 0 {name=R4a L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 50 0 1 {name=l52 lab=s4}
C {lab_pin.sym} 520 110 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 500 80 0 0 {name=l54 lab=vssa}
T {R4 unit 1 of 4, as R3: R4 = R3/4} 560 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 80 0 0 {name=R4b L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 50 0 1 {name=l55 lab=s4}
C {lab_pin.sym} 820 110 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 800 80 0 0 {name=l57 lab=vssa}
T {R4 unit 2 of 4} 860 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 80 0 0 {name=R4c L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 50 0 1 {name=l58 lab=s4}
C {lab_pin.sym} 1120 110 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1100 80 0 0 {name=l60 lab=vssa}
T {R4 unit 3 of 4} 1160 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 80 0 0 {name=R4d L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 50 0 1 {name=l61 lab=s4}
C {lab_pin.sym} 1420 110 0 1 {name=l62 lab=vssa}
C {lab_pin.sym} 1400 80 0 0 {name=l63 lab=vssa}
T {R4 unit 4 of 4} 1460 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 80 0 0 {name=Cl model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 50 0 0 {name=l64 lab=out}
C {lab_pin.sym} 1700 110 0 0 {name=l65 lab=vssa}
T {Cl 1.5 pF on out: with the inputs' own 0.3 pF alone the margin was 47 deg (crossover near 40 MHz, against the mirror pole); 1.8 pF keeps it above 63 deg, and with the ADC's 2 pF as well the loop still settles its charge in about 120 ns} 1740 116 0 0 0.18 0.18 {}
