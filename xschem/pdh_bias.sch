v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_bias: NMOS mirror of IBIAS = 5 uA, low-voltage cascode biased by R1; 1 uA units, cascodes on every output} -400 -560 0 0 0.35 0.35 {}
T {IBIAS enters ibias (cascode gates) and drops 0.2 V across R1 to node a (unit gates). MR1 to MR5 take their gate from the drain of
the cascode MCR, so their Vds = V(ibias) - Vgs(MCR) = about 0.25 to 0.30 V, the same as in every output, and the ratio does not
depend on the output voltage (0.45 V to vdda). Units are repeated instances (the kit model moves with nf); cascodes scale nf.
No loop of its own, so nothing to start. vdda is not used inside (port kept for the common pin list).} -400 -500 0 0 0.2 0.2 {}
T {R1: 40.8 k; 5 uA x R1 = 0.2 V sets the
Vds of the units (0.25-0.30 V) above their Vdsat} 160 -130 0 0 0.18 0.18 {}
T {MCR: reference cascode, 5 fingers of
the output cascode finger (W 2 / L 2)} 160 -50 0 0 0.18 0.18 {}
T {MR1 to MR5, and every unit: 1 uA, W 2 / L 8,
long for output resistance and matching} -80 400 0 0 0.18 0.18 {}
T {ib_op: 2 uA = 2 units;
cascode W 4 nf 2} 1140 -240 0 0 0.18 0.18 {}
T {ib_dac: 1 uA = 1 unit;
cascode W 2 nf 1} 1640 -240 0 0 0.18 0.18 {}
T {ib_buf: 2 uA = 2 units;
cascode W 4 nf 2} 1940 -240 0 0 0.18 0.18 {}
T {ib_cmp: 2 uA = 2 units;
cascode W 4 nf 2} 2440 -240 0 0 0.18 0.18 {}
T {ib_vrst: 2 uA = 2 units;
cascode W 4 nf 2} 2940 -240 0 0 0.18 0.18 {}
N 0 -130 0 -160 {}
N 0 -70 0 -30 {}
N -20 -100 -40 -100 {}
N -40 0 -80 0 {}
N -80 0 -80 -160 {}
N 0 -50 -120 -50 {}
N -120 -50 -120 240 {}
N 0 0 130 0 {}
N 0 30 0 90 {}
N 0 130 0 90 {}
N -40 160 -40 240 {}
N 0 190 0 320 {}
N 0 160 0 190 {}
N 200 130 200 90 {}
N 160 160 160 240 {}
N 200 190 200 320 {}
N 200 160 200 190 {}
N 400 130 400 90 {}
N 360 160 360 240 {}
N 400 190 400 320 {}
N 400 160 400 190 {}
N 600 130 600 90 {}
N 560 160 560 240 {}
N 600 190 600 320 {}
N 600 160 600 190 {}
N 800 130 800 90 {}
N 760 160 760 240 {}
N 800 190 800 320 {}
N 800 160 800 190 {}
N 0 90 800 90 {}
N 1060 0 1060 -160 {}
N 1100 -30 1230 -30 {}
N 1100 0 1230 0 {}
N 1100 30 1100 90 {}
N 1100 130 1100 90 {}
N 1060 160 1060 240 {}
N 1100 190 1100 320 {}
N 1100 160 1100 190 {}
N 1300 130 1300 90 {}
N 1260 160 1260 240 {}
N 1300 190 1300 320 {}
N 1300 160 1300 190 {}
N 1100 90 1300 90 {}
N 1560 0 1560 -160 {}
N 1600 -30 1730 -30 {}
N 1600 0 1730 0 {}
N 1600 30 1600 90 {}
N 1600 130 1600 90 {}
N 1560 160 1560 240 {}
N 1600 190 1600 320 {}
N 1600 160 1600 190 {}
N 1860 0 1860 -160 {}
N 1900 -30 2030 -30 {}
N 1900 0 2030 0 {}
N 1900 30 1900 90 {}
N 1900 130 1900 90 {}
N 1860 160 1860 240 {}
N 1900 190 1900 320 {}
N 1900 160 1900 190 {}
N 2100 130 2100 90 {}
N 2060 160 2060 240 {}
N 2100 190 2100 320 {}
N 2100 160 2100 190 {}
N 1900 90 2100 90 {}
N 2360 0 2360 -160 {}
N 2400 -30 2530 -30 {}
N 2400 0 2530 0 {}
N 2400 30 2400 90 {}
N 2400 130 2400 90 {}
N 2360 160 2360 240 {}
N 2400 190 2400 320 {}
N 2400 160 2400 190 {}
N 2600 130 2600 90 {}
N 2560 160 2560 240 {}
N 2600 190 2600 320 {}
N 2600 160 2600 190 {}
N 2400 90 2600 90 {}
N 2860 0 2860 -160 {}
N 2900 -30 3030 -30 {}
N 2900 0 3030 0 {}
N 2900 30 2900 90 {}
N 2900 130 2900 90 {}
N 2860 160 2860 240 {}
N 2900 190 2900 320 {}
N 2900 160 2900 190 {}
N 3100 130 3100 90 {}
N 3060 160 3060 240 {}
N 3100 190 3100 320 {}
N 3100 160 3100 190 {}
N 2900 90 3100 90 {}
N -400 -160 -80 -160 {}
N -80 -160 0 -160 {}
N 0 -160 1060 -160 {}
N 1060 -160 1560 -160 {}
N 1560 -160 1860 -160 {}
N 1860 -160 2360 -160 {}
N 2360 -160 2860 -160 {}
N -120 240 -40 240 {}
N -40 240 160 240 {}
N 160 240 360 240 {}
N 360 240 560 240 {}
N 560 240 760 240 {}
N 760 240 1060 240 {}
N 1060 240 1260 240 {}
N 1260 240 1560 240 {}
N 1560 240 1860 240 {}
N 1860 240 2060 240 {}
N 2060 240 2360 240 {}
N 2360 240 2560 240 {}
N 2560 240 2860 240 {}
N 2860 240 3060 240 {}
N -400 320 3140 320 {}
N -400 400 -340 400 {}
N -400 440 -340 440 {}
N -400 480 -340 480 {}
N -400 520 -340 520 {}
N -400 560 -340 560 {}
N -400 600 -340 600 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 0 0 0 {name=MCR
W=10
L=2
nf=5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 160 0 0 {name=MR1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 160 0 0 {name=MR2
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 160 0 0 {name=MR3
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 160 0 0 {name=MR4
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 160 0 0 {name=MR5
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=MC_op
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 160 0 0 {name=Mop1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 160 0 0 {name=Mop2
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 0 0 0 {name=MC_dac
W=2
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 160 0 0 {name=Mdac1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=MC_buf
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 160 0 0 {name=Mbuf1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 160 0 0 {name=Mbuf2
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 0 0 0 {name=MC_cmp
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 160 0 0 {name=Mcmp1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 160 0 0 {name=Mcmp2
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 0 0 0 {name=MC_vrst
W=4
L=2
nf=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 160 0 0 {name=Mvrst1
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 160 0 0 {name=Mvrst2
W=2
L=8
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
C {iopin.sym} -400 400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -400 320 0 1 {name=p2 lab=vssa}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 440 0 1 {name=p4 lab=ib_op}
C {iopin.sym} -400 480 0 1 {name=p5 lab=ib_dac}
C {iopin.sym} -400 520 0 1 {name=p6 lab=ib_buf}
C {iopin.sym} -400 560 0 1 {name=p7 lab=ib_cmp}
C {iopin.sym} -400 600 0 1 {name=p8 lab=ib_vrst}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 130 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 100 90 0 0 {name=l4 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 1230 -30 0 1 {name=l5 sig_type=std_logic lab=ib_op}
C {lab_pin.sym} 1230 0 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1200 90 0 0 {name=l7 sig_type=std_logic lab=s_op}
C {lab_pin.sym} 1730 -30 0 1 {name=l8 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1730 0 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1600 90 0 1 {name=l10 sig_type=std_logic lab=s_dac}
C {lab_pin.sym} 2030 -30 0 1 {name=l11 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 2030 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2000 90 0 0 {name=l13 sig_type=std_logic lab=s_buf}
C {lab_pin.sym} 2530 -30 0 1 {name=l14 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 2530 0 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2500 90 0 0 {name=l16 sig_type=std_logic lab=s_cmp}
C {lab_pin.sym} 3030 -30 0 1 {name=l17 sig_type=std_logic lab=ib_vrst}
C {lab_pin.sym} 3030 0 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 3000 90 0 0 {name=l19 sig_type=std_logic lab=s_vrst}
C {lab_pin.sym} -340 400 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -340 440 0 1 {name=l21 sig_type=std_logic lab=ib_op}
C {lab_pin.sym} -340 480 0 1 {name=l22 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} -340 520 0 1 {name=l23 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} -340 560 0 1 {name=l24 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} -340 600 0 1 {name=l25 sig_type=std_logic lab=ib_vrst}
