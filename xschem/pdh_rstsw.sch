v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_rstsw} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=h}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vrst}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=rst}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=wk}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSW W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=h}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
T {strong leg, gate straight from the up-shifter: about 5 k at tt, 1.0 V on H cleared within 1 us with pdh_vrst's 2 k; off at VGS = -0.28 V} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RW1 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l4 sig_type=std_logic lab=h}
C {lab_pin.sym} 600 30 0 0 {name=l5 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=vssa}
T {weak leg 2.5 M in five straight 500 k segments: 20 mV across it is 8 nA, so the hand-over leaves under 2 fC on H when the leg opens; at 0.5 M the 40 nA left up to 5.8 fC} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RW2 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 1200 30 0 0 {name=l8 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=vssa}
T {weak leg segment} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RW3 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l10 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 1800 30 0 0 {name=l11 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 1780 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {weak leg segment} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RW4 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 0 230 0 0 {name=l14 sig_type=std_logic lab=rw4}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=vssa}
T {weak leg segment} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RW5 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l16 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 600 230 0 0 {name=l17 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {weak leg segment} 660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MWK W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l19 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 1180 200 0 0 {name=l20 sig_type=std_logic lab=wk}
C {lab_pin.sym} 1220 230 0 1 {name=l21 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 1220 200 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {weak leg switch on the vrst side: its channel charge lands behind 2.5 M, not on H} 1260 160 0 0 0.2 0.2 {}
