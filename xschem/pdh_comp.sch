v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_comp: continuous-time comparator, PMOS pair with a built-in threshold Vthr = (It/2) R1;
out = 1 when inp < inn - Vthr} -300 -580 0 0 0.3 0.3 {}
T {MB0: ib diode, pdh_bias sinks 1 uA} -260 -370 0 0 0.18 0.18 {}
T {MB1: tail 3 uA, three fingers of MB0;
sets Vthr with R1 and the response time} 340 -370 0 0 0.18 0.18 {}
T {R1: 14.8 um; the (+) side source sits (It/2) R1 lower, the body effect
of that drop on M1 adds about a quarter, and M5 adds 25 nA of I1 - I2,
so Vthr is 6.9 mV at tt, the middle of 2 to 12 mV less 4.5 sigma} 680 -260 0 0 0.18 0.18 {}
T {C1: about 1.8 pF on the tail, so the tail moves slowly between
the peak and the trip and M2 draws little gate current while
the loop still sets H} 660 -400 0 0 0.18 0.18 {}
T {M1, M2: W*L = 1600 um2 keeps the threshold
sigma under 0.9 mV. Wells on vdda, not on the tail:
a well on the tail put its capacitance on a node that
only the 3 uA tail recharges, and after the ADC's dip
on inn the slow climb came back into VOUT} 680 -120 0 0 0.18 0.18 {}
T {M3a, M3b, M4a, M4b: mirror, two W 8 L 20 units in
series a side (L 40 in effect, which the kit does not
bin): long L, low gm/Id, so its mismatch, the largest
share of the threshold's sigma, reaches the input reduced} 240 230 0 0 0.18 0.18 {}
T {M5: 40 times MC, so the second stage trips
once I1 exceeds I2 by 25 nA} 940 110 0 0 0.18 0.18 {}
T {MC: clamp, holds o1 about 0.2 V below the tail
once VIN has settled after the trip, so M1 takes
the whole tail; M2 turns off as the tail falls with
VIN, and until then its gate charge pulls on VOUT} 560 230 0 0 0.18 0.18 {}
T {M6: second-stage load,
1 uA, the diode's size} 940 -370 0 0 0.18 0.18 {}
T {M7, M8: output inverter,
rail to rail} 1240 -130 0 0 0.18 0.18 {}
N -300 -420 1260 -420 {}
N -300 200 1260 200 {}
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
N 220 -230 520 -230 {}
N 220 -110 220 -230 {}
N 520 -200 520 -230 {}
N 520 -140 520 -110 {}
N 520 -80 560 -80 {}
N 220 -80 260 -80 {}
N 500 -170 480 -170 {}
N 180 -80 160 -80 {}
N 480 -80 460 -80 {}
N 220 -50 220 30 {}
N 520 -50 520 30 {}
N 260 60 480 60 {}
N 260 60 260 0 {}
N 260 0 220 0 {}
N 920 -330 920 -420 {}
N 920 -300 920 -330 {}
N 880 -300 860 -300 {}
N 920 -270 920 30 {}
N 920 90 920 200 {}
N 920 60 920 90 {}
N 520 -10 860 -10 {}
N 860 -10 860 60 {}
N 860 60 880 60 {}
N 1220 -90 1220 -420 {}
N 1220 90 1220 200 {}
N 1220 -60 1220 -90 {}
N 1220 60 1220 90 {}
N 1220 -30 1220 30 {}
N 1180 -60 1140 -60 {}
N 1140 -60 1140 60 {}
N 1140 60 1180 60 {}
N 920 0 1140 0 {}
N 1220 0 1360 0 {}
N -300 260 -240 260 {}
N 220 90 220 100 {}
N 520 90 520 100 {}
N 260 60 260 130 {}
N 260 130 480 130 {}
N 220 130 220 160 {}
N 220 160 220 200 {}
N 520 130 520 160 {}
N 520 160 520 200 {}
N 190 60 220 60 {}
N 520 60 560 60 {}
N 720 -10 720 10 {}
N 720 10 720 30 {}
N 680 10 720 10 {}
N 680 10 680 60 {}
N 720 60 720 90 {}
N 720 90 720 200 {}
N 620 -420 620 -330 {}
N 620 -270 620 -230 {}
N 520 -230 620 -230 {}
N -300 300 -240 300 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -300 0 1 {name=MB0 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MB1 W=6 L=8 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 -170 0 0 {name=R1 L=14.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -80 0 0 {name=M1 W=80 L=20 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -80 0 0 {name=M2 W=80 L=20 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 60 0 0 {name=M4a W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 130 0 0 {name=M4b W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 60 0 1 {name=M3a W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 130 0 1 {name=M3b W=8 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 60 0 0 {name=MC W=2 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -300 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=M6 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -60 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 60 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} -300 -420 0 1 {name=p0 lab=vdda}
C {iopin.sym} -300 200 0 1 {name=p1 lab=vssa}
C {ipin.sym} -300 260 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 300 0 0 {name=p3 lab=inn}
C {opin.sym} 1360 0 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -250 0 1 {name=p5 lab=ib}
C {lab_wire.sym} 420 -230 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_wire.sym} 520 -125 0 1 {name=l2 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 -170 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 160 -80 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 -80 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_wire.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 -300 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_wire.sym} 700 -10 0 0 {name=l8 sig_type=std_logic lab=o1}
C {lab_wire.sym} 1040 0 0 0 {name=l9 sig_type=std_logic lab=o2}
C {lab_pin.sym} -240 260 0 1 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 300 0 1 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 -80 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 60 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 60 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 -80 0 1 {name=l23 sig_type=std_logic lab=vdda}
