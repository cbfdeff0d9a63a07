v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_vrst: vrst = vbl - 20 mV = vbl - R1 x 10 uA; R1 from vbl to vrst, an NMOS sink of 10 uA from vrst} -300 -560 0 0 0.3 0.3 {}
T {Current flowing in from h returns to vbl through R1, so vrst rises by Iin x R1 = 2 mV per uA (16 mV below vbl at 2 uA in).
R1 = 2 k with 10 uA rather than 4 k with 5 uA halves the movement for the reset current; the extra 5 uA comes from vbl,
not from vdda (vdda carries only ib and the 2 uA diode branch), so vbl must source 10 uA.
The sink units sit at Vds = 0.28 V against 1.0 V in MN0, and MP1 at a higher Vsd than MP0: -2 pct systematic, taken up in R1.} -300 -500 0 0 0.2 0.2 {}
T {MP0: ib diode, pdh_bias sinks 2 uA;
W 8 / L 4, long for the mirror ratio} -260 -270 0 0 0.18 0.18 {}
T {MP1 = MP0: 2 uA into MN0} 340 -280 0 0 0.18 0.18 {}
T {MN0: diode, one 2 uA unit W 4 / L 4,
moderate inversion, Vdsat about 0.1 V} -260 60 0 0 0.18 0.18 {}
T {MS1 to MS5: sink units equal to MN0 (5 x 2 uA),
saturated at vrst = 0.28 V} 640 -60 0 0 0.18 0.18 {}
T {R1 = 2.04 k (1.41 wide: less poly CD
spread than 0.35); 20 mV at 9.8 uA} 1640 -60 0 0 0.18 0.18 {}
N -300 -320 380 -320 {}
N -300 300 1680 300 {}
N 20 -230 20 -320 {}
N 20 -200 20 -230 {}
N 320 -230 320 -320 {}
N 320 -200 320 -230 {}
N -300 -140 20 -140 {}
N 20 -140 20 -170 {}
N 60 -200 60 -140 {}
N 60 -140 20 -140 {}
N 60 -200 280 -200 {}
N 320 -170 320 70 {}
N 360 100 360 40 {}
N 360 40 320 40 {}
N 320 130 320 300 {}
N 320 100 320 130 {}
N 360 100 360 180 {}
N 360 180 1380 180 {}
N 580 100 580 180 {}
N 620 130 620 300 {}
N 620 100 620 130 {}
N 620 70 620 20 {}
N 780 100 780 180 {}
N 820 130 820 300 {}
N 820 100 820 130 {}
N 820 70 820 20 {}
N 980 100 980 180 {}
N 1020 130 1020 300 {}
N 1020 100 1020 130 {}
N 1020 70 1020 20 {}
N 1180 100 1180 180 {}
N 1220 130 1220 300 {}
N 1220 100 1220 130 {}
N 1220 70 1220 20 {}
N 1380 100 1380 180 {}
N 1420 130 1420 300 {}
N 1420 100 1420 130 {}
N 1420 70 1420 20 {}
N 620 20 1680 20 {}
N 1760 -160 1600 -160 {}
N 1600 -160 1600 -130 {}
N 1600 -70 1600 20 {}
N 1580 -100 1560 -100 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -200 0 1 {name=MP0
W=8.0
L=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MP1
W=8.0
L=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 100 0 1 {name=MN0
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MS1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MS2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MS3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MS4
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MS5
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -100 0 0 {name=R1
L=7.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 300 0 1 {name=p2 lab=vssa}
C {ipin.sym} 1760 -160 2 0 {name=p3 lab=vbl}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=ib}
C {opin.sym} 1680 20 0 0 {name=p5 lab=vrst}
C {lab_wire.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} 1560 -100 0 0 {name=l2 sig_type=std_logic lab=vssa}
