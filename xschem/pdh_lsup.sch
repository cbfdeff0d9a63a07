v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_lsup: cross-coupled level shifter, VDDD (1.62-1.98 V) to VDDA (3.0-3.6 V), all g5v0d10v5; out follows in, outb its complement} -480 -340 0 0 0.3 0.3 {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vdda}
C {iopin.sym} -440 -240 0 0 {name=p2 lab=vddd}
C {iopin.sym} -440 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -440 -200 0 0 {name=p4 lab=in}
C {opin.sym} -440 -180 0 0 {name=p5 lab=out}
C {opin.sym} -440 -160 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -60 0 0 {name=MPI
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
C {lab_pin.sym} -280 -60 0 0 {name=p7 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 -90 0 1 {name=p8 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -240 -30 0 1 {name=p9 sig_type=std_logic lab=inb}
C {lab_pin.sym} -240 -60 0 1 {name=p10 sig_type=std_logic lab=vddd}
T {MPI: complement of in on vddd; W 2x
MNI: a thick PMOS at 1.62 V is
weak} -320 -152 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 60 0 0 {name=MNI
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
C {lab_pin.sym} -280 60 0 0 {name=p11 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 30 0 1 {name=p12 sig_type=std_logic lab=inb}
C {lab_pin.sym} -240 90 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 60 0 1 {name=p14 sig_type=std_logic lab=vss}
T {MNI: minimum: drives MN2's gate
only} -320 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20 -60 0 0 {name=MP1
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
C {lab_pin.sym} 0 -60 0 0 {name=p15 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 -90 0 1 {name=p16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 -30 0 1 {name=p17 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 -60 0 1 {name=p18 sig_type=std_logic lab=vdda}
T {MP1: weak pull-up, W/L 0.42: MN1 at
VGS 1.62 V must win at ss -20
C with VDDA 3.6 V} -40 -152 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 60 0 0 {name=MN1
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
C {lab_pin.sym} 0 60 0 0 {name=p19 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 30 0 1 {name=p20 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 90 0 1 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 60 0 1 {name=p22 sig_type=std_logic lab=vss}
T {MN1: W/L 4, 10x MP1: still flips at
W 0.5, so 4x margin} -40 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=MP2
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
C {lab_pin.sym} 280 -60 0 0 {name=p23 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -90 0 1 {name=p24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -30 0 1 {name=p25 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 -60 0 1 {name=p26 sig_type=std_logic lab=vdda}
T {MP2: as MP1} 240 -124 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=MN2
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
C {lab_pin.sym} 280 60 0 0 {name=p27 sig_type=std_logic lab=inb}
C {lab_pin.sym} 320 30 0 1 {name=p28 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 90 0 1 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=p30 sig_type=std_logic lab=vss}
T {MN2: as MN1} 240 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -60 0 0 {name=MPO1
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
C {lab_pin.sym} 560 -60 0 0 {name=p31 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 -90 0 1 {name=p32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -30 0 1 {name=p33 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 -60 0 1 {name=p34 sig_type=std_logic lab=vdda}
T {MPO1: buffer keeps the load off the
latch: about 1 ns into 50 fF} 520 -138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 60 0 0 {name=MNO1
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
C {lab_pin.sym} 560 60 0 0 {name=p35 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 30 0 1 {name=p36 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 90 0 1 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 60 0 1 {name=p38 sig_type=std_logic lab=vss}
T {MNO1: half of MPO1: the PMOS is
about 2x weaker} 520 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -60 0 0 {name=MPO2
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
C {lab_pin.sym} 840 -60 0 0 {name=p39 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 -90 0 1 {name=p40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -30 0 1 {name=p41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 880 -60 0 1 {name=p42 sig_type=std_logic lab=vdda}
T {MPO2: as MPO1} 800 -124 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 60 0 0 {name=MNO2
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
C {lab_pin.sym} 840 60 0 0 {name=p43 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 30 0 1 {name=p44 sig_type=std_logic lab=outb}
C {lab_pin.sym} 880 90 0 1 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 60 0 1 {name=p46 sig_type=std_logic lab=vss}
T {MNO2: as MNO1} 800 110 0 0 0.15 0.15 {}
