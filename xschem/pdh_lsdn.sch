v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_lsdn: inverter on VDDD of g5v0d10v5 devices, input 0/VDDA, output 0/VDDD; no thin gate sees VDDA} -200 -230 0 0 0.3 0.3 {}
T {MP: W 2x MN: a thick PMOS at VGS 1.62 V
is weak; off with its gate at VDDA} 160 -90 0 0 0.2 0.2 {}
T {MN: minimum, its load is one kit inverter} 160 50 0 0 0.2 0.2 {}
N -200 -140 60 -140 {}
N 20 -90 20 -140 {}
N 20 -60 20 -90 {}
N -200 140 60 140 {}
N 20 90 20 140 {}
N 20 60 20 90 {}
N 20 -30 20 30 {}
N -200 0 -60 0 {}
N -20 -60 -60 -60 {}
N -60 -60 -60 60 {}
N -60 60 -20 60 {}
N 20 0 300 0 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN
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
C {iopin.sym} -200 -140 0 1 {name=p1 lab=vddd}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=in}
C {opin.sym} 300 0 0 0 {name=p4 lab=out}
