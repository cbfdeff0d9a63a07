v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_comp: continuous-time comparator, PMOS pair with a built-in threshold Vthr = (It/2) R1, out = 1 when inp < inn - Vthr} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -420 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=MB0 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdda}
T {ib diode: pdh_bias sinks 1 uA} -160 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -400 0 0 {name=MB1 W=6 L=8 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 -370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 130 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 170 -430 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 170 -400 0 1 {name=l8 lab=vdda}
T {tail 3 uA, three fingers of the diode: sets Vthr with R1 and the response time} 190 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R1 L=19.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 0 -270 0 1 {name=l10 lab=s1}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=vssa}
T {R1 about 5.3 kOhm: the (+) side source sits (It/2) R1 lower, so the pair balances near inp = inn - (It/2) R1} 40 -264 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=80 L=20 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=o1}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 -230 0 1 {name=l14 lab=s1}
C {lab_pin.sym} 20 -200 0 1 {name=l15 lab=s1}
T {(+) input; W*L = 1600 um2 keeps the threshold sigma under 0.9 mV; bulk on its own source so R1's drop is not a body effect} 40 -164 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M2 W=80 L=20 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l16 lab=d2}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 320 -230 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l19 lab=tail}
T {(-) input, same as M1} 340 -164 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=M4 W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=o1}
C {lab_pin.sym} -20 -50 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 20 -20 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=vssa}
T {mirror load, long L (gm/Id low: its mismatch reaches the input at reduced weight)} 40 -14 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -50 0 0 {name=M3 W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l24 lab=d2}
C {lab_pin.sym} 280 -50 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 320 -20 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 320 -50 0 1 {name=l27 lab=vssa}
T {diode on the (-) side, same as M4} 340 -14 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -50 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l28 lab=o2}
C {lab_pin.sym} 580 -50 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 620 -20 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 620 -50 0 1 {name=l31 lab=vssa}
T {second stage, short L keeps o1 light; its trip level off V(d2) adds to Vthr} 640 -14 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M6 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l32 lab=o2}
C {lab_pin.sym} 580 -400 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 620 -430 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 620 -400 0 1 {name=l35 lab=vdda}
T {second-stage load 1 uA, the diode's size} 640 -364 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -250 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l36 lab=out}
C {lab_pin.sym} 880 -250 0 0 {name=l37 lab=o2}
C {lab_pin.sym} 920 -280 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 920 -250 0 1 {name=l39 lab=vdda}
T {output inverter, rail to rail} 940 -214 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -50 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l40 lab=out}
C {lab_pin.sym} 880 -50 0 0 {name=l41 lab=o2}
C {lab_pin.sym} 920 -20 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 920 -50 0 1 {name=l43 lab=vssa}
T {output inverter} 940 -14 0 0 0.18 0.18 {}
