v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_rstsw} -460 -440 0 0 0.4 0.4 {}
T {Strong leg MSW and weak leg RW1 to RW5 with MWK, both from h to vrst} -460 -390 0 0 0.2 0.2 {}
T {MSW: strong leg, gate straight from the up-shifter; about 5 k at tt,
1.0 V on h cleared within 1 us with the 2 k of pdh_vrst;
off at VGS = -0.28 V} -440 -160 0 0 0.2 0.2 {}
T {RW1 to RW5: weak leg of 2.5 M in five straight
500 k segments; 20 mV across it is 8 nA, so the
hand-over leaves under 2 fC on h when the leg opens
(at 0.5 M the 40 nA left up to 5.8 fC)} 600 -250 0 0 0.2 0.2 {}
T {MWK: switch on the vrst side, its channel
charge lands behind 2.5 M, not on h} 600 160 0 0 0.2 0.2 {}
N -460 -320 300 -320 {}
N 20 -270 20 -320 {}
N -460 -240 -20 -240 {}
N 20 -240 150 -240 {}
N 20 -210 20 280 {}
N 300 -320 300 -270 {}
N 300 -210 300 -190 {}
N 300 -130 300 -110 {}
N 300 -50 300 -30 {}
N 300 30 300 50 {}
N 280 -240 250 -240 {}
N 250 -240 250 80 {}
N 250 80 280 80 {}
N 280 -160 250 -160 {}
N 280 -80 250 -80 {}
N 280 0 250 0 {}
N 250 80 250 110 {}
N 300 110 300 160 {}
N 120 190 260 190 {}
N 300 190 430 190 {}
N 300 220 300 280 {}
N 20 280 560 280 {}
N -460 330 -380 330 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=MSW W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -240 0 0 {name=RW1 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -160 0 0 {name=RW2 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -80 0 0 {name=RW3 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RW4 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 80 0 0 {name=RW5 W=0.35 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 190 0 0 {name=MWK W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} -460 -320 0 1 {name=p0 lab=h}
C {iopin.sym} 560 280 0 0 {name=p1 lab=vrst}
C {ipin.sym} -460 -240 0 0 {name=p2 lab=rst}
C {ipin.sym} 120 190 0 0 {name=p3 lab=wk}
C {iopin.sym} -460 330 0 1 {name=p4 lab=vssa}
C {lab_pin.sym} 150 -240 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 300 -200 0 1 {name=l2 sig_type=std_logic lab=rw1}
C {lab_wire.sym} 300 -120 0 1 {name=l3 sig_type=std_logic lab=rw2}
C {lab_wire.sym} 300 -40 0 1 {name=l4 sig_type=std_logic lab=rw3}
C {lab_wire.sym} 300 40 0 1 {name=l5 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 250 110 3 0 {name=l6 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 300 130 0 1 {name=l7 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 430 190 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 330 0 1 {name=l9 sig_type=std_logic lab=vssa}
