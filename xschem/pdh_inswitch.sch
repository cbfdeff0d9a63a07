v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_inswitch: sel = 1: b = a through MN1 + MP1; sel = 0: b = vbl through MN2 + MP2} 0 -400 0 0 0.4 0.4 {}
T {sel and selb are the up-shifter pair (0 / vdda). b loads only an op-amp gate (0.1 pF), so Ron of a few k costs nothing:} 0 -360 0 0 0.2 0.2 {}
T {sizes stay small to keep the kick on b and on a (VIN through 1 k, or VOUT) small. Minimum L for the 5 V devices.} 0 -340 0 0 0.2 0.2 {}
T {Series Ron 1.25 k (0.3 V) to 3.0 k (1.3 V, ss 3.0 V -20 C); the NMOS carries it, the PMOS helps only near 1.3 V.} 0 -320 0 0 0.2 0.2 {}
T {Shunt: vbl = 0.3 V, so MN2 carries it (2.6 k); MP2 never conducts at 0.3 V but lets vbl move up, and its sel edge} 0 -300 0 0 0.2 0.2 {}
T {partly cancels the selb edge of MN2 on b.} 0 -280 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=a}
C {opin.sym} -400 -240 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vbl}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sel}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=selb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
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
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vssa}
T {MN1 series NMOS W 2 / L 0.5} 60 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1
W=6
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
C {lab_pin.sym} 420 -30 0 1 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {MP1 series PMOS W 6 / L 0.5 (3x: hole mobility)} 460 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MN2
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
C {lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 280 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {MN2 shunt NMOS W 1 / L 0.5: 2.6 k at 0.3 V} 60 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 250 0 0 {name=MP2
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
C {lab_pin.sym} 420 220 0 1 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 280 0 1 {name=l21 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 380 250 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 250 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {MP2 shunt PMOS W 1 / L 0.5} 460 286 0 0 0.2 0.2 {}
