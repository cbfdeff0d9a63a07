v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_lsdn: inverter on VDDD of g5v0d10v5 devices, input 0/VDDA, output 0/VDDD; no thin gate sees VDDA} -480 -340 0 0 0.3 0.3 {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vddd}
C {iopin.sym} -440 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -220 0 0 {name=p3 lab=in}
C {opin.sym} -440 -200 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -60 0 0 {name=MP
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
C {lab_pin.sym} -280 -60 0 0 {name=p5 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 -90 0 1 {name=p6 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -240 -30 0 1 {name=p7 sig_type=std_logic lab=out}
C {lab_pin.sym} -240 -60 0 1 {name=p8 sig_type=std_logic lab=vddd}
T {MP: W 2x MN: a thick PMOS at VGS
1.62 V is weak; off with its
gate at VDDA} -320 -152 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 60 0 0 {name=MN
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
C {lab_pin.sym} -280 60 0 0 {name=p9 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 30 0 1 {name=p10 sig_type=std_logic lab=out}
C {lab_pin.sym} -240 90 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 60 0 1 {name=p12 sig_type=std_logic lab=vss}
T {MN: minimum: its load is one kit
inverter} -320 110 0 0 0.15 0.15 {}
