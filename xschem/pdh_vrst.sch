v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_vrst: vrst = vbl - 20 mV = vbl - R1 x 10 uA; R1 from vbl to vrst, an NMOS sink of 10 uA from vrst} 0 -400 0 0 0.4 0.4 {}
T {Current flowing in from h returns to vbl through R1: vrst rises by Iin x R1 = 2 mV per uA (16 mV below vbl at 2 uA in).} 0 -360 0 0 0.2 0.2 {}
T {R1 = 2 k with 10 uA rather than 4 k with 5 uA: half the movement for the reset current, and the extra 5 uA comes from} 0 -340 0 0 0.2 0.2 {}
T {vbl, not from vdda (vdda carries only ib and the 2 uA diode branch). vbl must source 10 uA.} 0 -320 0 0 0.2 0.2 {}
T {Sink units sit at Vds = 0.28 V against 1.0 V in MN0 and MP1 at higher Vsd than MP0: -2 pct systematic, taken up in R1.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vbl}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -220 0 0 {name=p5 lab=vrst}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP0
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
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdda}
T {MP0 diode: pdh_bias sinks 2 uA from ib; W 8 / L 4, long for the mirror ratio} 60 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1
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
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 0 0 1 {name=l13 sig_type=std_logic lab=vdda}
T {MP1 = MP0: 2 uA into MN0} 460 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN0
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
C {lab_pin.sym} 420 170 0 1 {name=l14 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 200 0 0 {name=l16 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 200 0 1 {name=l17 sig_type=std_logic lab=vssa}
T {MN0 diode, one 2 uA unit W 4 / L 4: moderate inversion, Vdsat about 0.1 V} 460 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MS1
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
C {lab_pin.sym} 420 370 0 1 {name=l18 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 400 0 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 400 0 1 {name=l21 sig_type=std_logic lab=vssa}
T {sink unit = MN0 (repeated, 5 x 2 uA), saturated at vrst = 0.28 V} 460 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 400 0 0 {name=MS2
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
C {lab_pin.sym} 680 370 0 1 {name=l22 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 680 430 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 640 400 0 0 {name=l24 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 400 0 1 {name=l25 sig_type=std_logic lab=vssa}
T {unit} 720 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 400 0 0 {name=MS3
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
C {lab_pin.sym} 940 370 0 1 {name=l26 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 940 430 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 400 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 940 400 0 1 {name=l29 sig_type=std_logic lab=vssa}
T {unit} 980 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 400 0 0 {name=MS4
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
C {lab_pin.sym} 1200 370 0 1 {name=l30 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 1200 430 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1160 400 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 1200 400 0 1 {name=l33 sig_type=std_logic lab=vssa}
T {unit} 1240 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 400 0 0 {name=MS5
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
C {lab_pin.sym} 1460 370 0 1 {name=l34 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 1460 430 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 400 0 0 {name=l36 sig_type=std_logic lab=g}
C {lab_pin.sym} 1460 400 0 1 {name=l37 sig_type=std_logic lab=vssa}
T {unit} 1500 436 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=R1
L=7.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l38 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 0 430 0 1 {name=l39 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {R1 = 2.04 k (1.41 wide: less poly CD spread than 0.35); 20 mV at 9.8 uA} 60 436 0 0 0.2 0.2 {}
