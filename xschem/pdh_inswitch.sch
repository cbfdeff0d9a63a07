v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_inswitch: sel = 1: b = a through MN1 + MP1; sel = 0: b = vbl through MN2 + MP2} -360 -420 0 0 0.35 0.35 {}
T {sel and selb are the up-shifter pair (0 / vdda). b loads only an op-amp gate (0.1 pF), so an Ron of a few k costs nothing;
sizes stay small to keep the kick on b and on a (VIN through 1 k, or VOUT) small. Minimum L for the 5 V devices.} -360 -360 0 0 0.2 0.2 {}
T {MN1: series NMOS, W 2 / L 0.5; carries the series Ron of
1.25 k (0.3 V) to 3.0 k (1.3 V, ss 3.0 V -20 C)} -40 160 0 0 0.2 0.2 {}
T {MP1: series PMOS, W 6 / L 0.5 (3x for hole mobility);
helps only near 1.3 V} 300 220 0 0 0.2 0.2 {}
T {MN2: shunt NMOS, W 1 / L 0.5; vbl = 0.3 V,
so it carries the shunt (2.6 k)} 660 160 0 0 0.2 0.2 {}
T {MP2: shunt PMOS, W 1 / L 0.5; never conducts at 0.3 V
but lets vbl move up, and its sel edge partly cancels
the selb edge of MN2 on b} 960 220 0 0 0.2 0.2 {}
N -360 -120 320 -120 {}
N 20 -30 20 -120 {}
N 320 -30 320 -120 {}
N -20 0 -40 0 {}
N 280 0 260 0 {}
N 20 0 150 0 {}
N 320 0 450 0 {}
N 20 30 20 120 {}
N 320 30 320 120 {}
N 720 -30 720 -120 {}
N 720 -120 1100 -120 {}
N 1020 -30 1020 -120 {}
N 680 0 660 0 {}
N 980 0 960 0 {}
N 720 0 850 0 {}
N 1020 0 1150 0 {}
N 720 30 720 120 {}
N 1020 30 1020 120 {}
N 20 120 1100 120 {}
N -360 240 -300 240 {}
N -360 280 -300 280 {}
N -360 320 -300 320 {}
N -360 360 -300 360 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 2 1 {name=MP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 2 1 {name=MP2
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
C {iopin.sym} -360 320 0 1 {name=p1 lab=vdda}
C {iopin.sym} -360 360 0 1 {name=p2 lab=vssa}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=a}
C {opin.sym} 1100 120 0 0 {name=p4 lab=b}
C {ipin.sym} 1100 -120 2 0 {name=p5 lab=vbl}
C {ipin.sym} -360 240 0 0 {name=p6 lab=sel}
C {ipin.sym} -360 280 0 0 {name=p7 lab=selb}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=sel}
C {lab_pin.sym} 260 0 0 0 {name=l2 sig_type=std_logic lab=selb}
C {lab_pin.sym} 150 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 450 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 0 0 0 {name=l5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 850 0 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1150 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -300 240 0 1 {name=l9 sig_type=std_logic lab=sel}
C {lab_pin.sym} -300 280 0 1 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} -300 320 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -300 360 0 1 {name=l12 sig_type=std_logic lab=vssa}
