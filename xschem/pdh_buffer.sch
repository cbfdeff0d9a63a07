v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_buffer: PMOS-input two-stage follower amplifier, Miller Cc + Rz, push-pull output (PMOS pull-up driven from the diode side)} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=fb}
C {opin.sym} -400 -420 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=MB0 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdda}
T {ib diode: pdh_bias sinks 5 uA; L=2 as the tail for matching} -160 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=MB1 W=7.2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 120 -430 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 120 -400 0 1 {name=l8 lab=vdda}
T {tail 3.6 uA (W ratio to MB0): slew It/Cc > 2 V/us} 140 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=M1 W=24 L=12 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l9 lab=o1}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=tail}
T {(+) input; W*L=288 um2: sigma dVth about 1 mV; gm/Id about 10 keeps GBW = gm/Cc low at this slew; bulk on tail for headroom at in = 1.3 V} 40 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=M2 W=24 L=12 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -220 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 320 -280 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=tail}
T {(-) input, same as M1} 340 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M4 W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=o1}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vssa}
T {mirror load: long L, strong inversion (gm/Id about 6) so its mismatch reaches the input at half weight} 40 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M3 W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 320 -70 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 320 -100 0 1 {name=l24 lab=vssa}
T {diode on the (-) side, same as M4} 340 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=M8 W=3.2 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=p9}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vssa}
T {copies the (-) side current x0.40: rises when the output must rise} 640 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l29 lab=p9}
C {lab_pin.sym} 580 -400 0 0 {name=l30 lab=p9}
C {lab_pin.sym} 620 -430 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=vdda}
T {diode of the pull-up mirror} 640 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=M7 W=62 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l33 lab=out}
C {lab_pin.sym} 880 -400 0 0 {name=l34 lab=p9}
C {lab_pin.sym} 920 -430 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 920 -400 0 1 {name=l36 lab=vdda}
T {pull-up x15.5 of M9: about 10 uA, twice that on a rising slew} 940 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=M6 W=40 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 880 -100 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 920 -70 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 920 -100 0 1 {name=l40 lab=vssa}
T {output sink driven by o1; short L keeps o1 and the Miller path light (second pole gm6/CL)} 940 -64 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -250 0 0 {name=R1 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1200 -220 0 1 {name=l42 lab=cz}
C {lab_pin.sym} 1180 -250 0 0 {name=l43 lab=vssa}
T {Rz about 75 kOhm: zero of Cc moved into the left half plane} 1240 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -50 0 0 {name=C1 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -80 0 1 {name=l44 lab=cz}
C {lab_pin.sym} 1200 -20 0 1 {name=l45 lab=o1}
T {Cc 1.40 pF MIM: GBW = gm1/Cc about 2.5 MHz, PM > 60 deg at 6.1 pF} 1240 -14 0 0 0.18 0.18 {}
