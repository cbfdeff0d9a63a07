v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_lsup: cross-coupled level shifter, VDDD (1.62-1.98 V) to VDDA (3.0-3.6 V), all g5v0d10v5;
out follows in, outb is its complement} -300 -380 0 0 0.3 0.3 {}
T {MPI: W 2x MNI, a thick PMOS
at 1.62 V is weak} 40 -140 0 0 0.15 0.15 {}
T {MNI: minimum, drives
the gate of MN2 only} 40 110 0 0 0.15 0.15 {}
T {MP1, MP2: weak pull-ups, W/L 0.42:
MN1 at VGS 1.62 V must win at
ss -20 C with VDDA 3.6 V} 340 -180 0 0 0.15 0.15 {}
T {MN1, MN2: W/L 4, 10x MP1;
still flips at W 0.5, so 4x margin} 330 110 0 0 0.15 0.15 {}
T {MPO1, MPO2: buffer keeps the load
off the latch, about 1 ns into 50 fF} 940 -140 0 0 0.15 0.15 {}
T {MNO1, MNO2: half of MPO1,
the PMOS is about 2x weaker} 940 110 0 0 0.15 0.15 {}
N -300 -220 1420 -220 {}
N -300 -170 20 -170 {}
N -300 200 1420 200 {}
N 20 -30 20 30 {}
N 20 90 20 200 {}
N 20 -90 20 -170 {}
N 20 -60 20 -90 {}
N 20 60 20 90 {}
N 320 -30 320 30 {}
N 320 90 320 200 {}
N 320 -90 320 -220 {}
N 320 -60 320 -90 {}
N 320 60 320 90 {}
N 620 -30 620 30 {}
N 620 90 620 200 {}
N 620 -90 620 -220 {}
N 620 -60 620 -90 {}
N 620 60 620 90 {}
N 920 -30 920 30 {}
N 920 90 920 200 {}
N 920 -90 920 -220 {}
N 920 -60 920 -90 {}
N 920 60 920 90 {}
N 1320 -30 1320 30 {}
N 1320 90 1320 200 {}
N 1320 -90 1320 -220 {}
N 1320 -60 1320 -90 {}
N 1320 60 1320 90 {}
N -300 0 -60 0 {}
N -20 -60 -60 -60 {}
N -60 -60 -60 60 {}
N -60 60 -20 60 {}
N 20 0 140 0 {}
N 280 60 260 60 {}
N 580 60 560 60 {}
N 320 0 420 0 {}
N 420 0 520 -60 {}
N 520 -60 580 -60 {}
N 620 0 500 0 {}
N 500 0 400 -60 {}
N 400 -60 360 -60 {}
N 880 -60 840 -60 {}
N 840 -60 840 60 {}
N 840 60 880 60 {}
N 840 0 820 0 {}
N 920 0 1040 0 {}
N 1280 -60 1240 -60 {}
N 1240 -60 1240 60 {}
N 1240 60 1280 60 {}
N 1240 0 1220 0 {}
N 1320 0 1440 0 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MPI
W=1
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MNI
W=0.5
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -60 0 1 {name=MP1
W=0.42
L=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=MN1
W=2
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -60 0 0 {name=MP2
W=0.42
L=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=MN2
W=2
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -60 0 0 {name=MPO1
W=2
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=MNO1
W=1
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -60 0 0 {name=MPO2
W=2
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=MNO2
W=1
L=0.5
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
C {iopin.sym} -300 -220 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=vddd}
C {iopin.sym} -300 200 0 1 {name=p3 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p4 lab=in}
C {opin.sym} 1040 0 0 0 {name=p5 lab=out}
C {opin.sym} 1440 0 0 0 {name=p6 lab=outb}
C {lab_pin.sym} 140 0 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 260 60 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 60 0 0 {name=l3 sig_type=std_logic lab=inb}
C {lab_wire.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=x}
C {lab_wire.sym} 620 0 0 1 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 0 0 0 {name=l7 sig_type=std_logic lab=y}
