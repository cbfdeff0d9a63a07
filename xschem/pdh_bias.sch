v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_bias: NMOS mirror of IBIAS = 5 uA, low-voltage cascode biased by R1; 1 uA units, cascodes on every output} 0 -400 0 0 0.4 0.4 {}
T {IBIAS enters ibias (cascode gates), drops 0.2 V across R1 to node a (unit gates). MR1..MR5 take their gate from the drain of} 0 -360 0 0 0.2 0.2 {}
T {the cascode MCR, so their Vds = V(ibias) - Vgs(MCR) = about 0.25 to 0.30 V, the same as in every output: the ratio does not} 0 -340 0 0 0.2 0.2 {}
T {depend on the output voltage (0.45 V to vdda). Units are repeated instances (the kit model moves with nf), cascodes scale nf.} 0 -320 0 0 0.2 0.2 {}
T {No loop of its own: nothing to start. vdda is not used inside (port kept for the common pin list).} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ib_op}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=ib_dac}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_buf}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=ib_cmp}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=ib_vrst}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {R1 40.8 k: 5 uA x R1 = 0.2 V sets the units Vds (0.25-0.30 V) above their Vdsat} 60 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=MCR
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
C {lab_pin.sym} 20 110 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} -20 140 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 140 0 1 {name=l15 sig_type=std_logic lab=vssa}
T {MCR ref cascode: 5 fingers of the output cascodes finger (W 2 / L 2)} 60 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MR1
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
C {lab_pin.sym} 20 270 0 1 {name=l16 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 300 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {1 uA unit W 2 / L 8: long for output resistance and matching} 60 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 300 0 0 {name=MR2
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
C {lab_pin.sym} 280 270 0 1 {name=l20 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 280 330 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 300 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 300 0 1 {name=l23 sig_type=std_logic lab=vssa}
T {unit} 320 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=MR3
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
C {lab_pin.sym} 540 270 0 1 {name=l24 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 540 330 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 300 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {unit} 580 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 300 0 0 {name=MR4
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
C {lab_pin.sym} 800 270 0 1 {name=l28 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 800 330 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 300 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {unit} 840 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 300 0 0 {name=MR5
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
C {lab_pin.sym} 1060 270 0 1 {name=l32 sig_type=std_logic lab=s_ref}
C {lab_pin.sym} 1060 330 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 300 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 300 0 1 {name=l35 sig_type=std_logic lab=vssa}
T {unit} 1100 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MC_op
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
C {lab_pin.sym} 20 470 0 1 {name=l36 sig_type=std_logic lab=ib_op}
C {lab_pin.sym} 20 530 0 1 {name=l37 sig_type=std_logic lab=s_op}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 500 0 1 {name=l39 sig_type=std_logic lab=vssa}
T {ib_op: 2 uA = 2 units; cascode W 4 nf 2} 60 536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 620 0 0 {name=Mop1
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
C {lab_pin.sym} 280 590 0 1 {name=l40 sig_type=std_logic lab=s_op}
C {lab_pin.sym} 280 650 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 620 0 0 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 620 0 1 {name=l43 sig_type=std_logic lab=vssa}
T {unit} 320 656 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 620 0 0 {name=Mop2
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
C {lab_pin.sym} 540 590 0 1 {name=l44 sig_type=std_logic lab=s_op}
C {lab_pin.sym} 540 650 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 620 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 620 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {unit} 580 656 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 760 0 0 {name=MC_dac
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
C {lab_pin.sym} 20 730 0 1 {name=l60 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 790 0 1 {name=l61 sig_type=std_logic lab=s_dac}
C {lab_pin.sym} -20 760 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 760 0 1 {name=l63 sig_type=std_logic lab=vssa}
T {ib_dac: 1 uA = 1 units; cascode W 2 nf 1} 60 796 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 880 0 0 {name=Mdac1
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
C {lab_pin.sym} 280 850 0 1 {name=l64 sig_type=std_logic lab=s_dac}
C {lab_pin.sym} 280 910 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 880 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 880 0 1 {name=l67 sig_type=std_logic lab=vssa}
T {unit} 320 916 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1020 0 0 {name=MC_buf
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
C {lab_pin.sym} 20 990 0 1 {name=l68 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 1050 0 1 {name=l69 sig_type=std_logic lab=s_buf}
C {lab_pin.sym} -20 1020 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1020 0 1 {name=l71 sig_type=std_logic lab=vssa}
T {ib_buf: 2 uA = 2 units; cascode W 4 nf 2} 60 1056 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1140 0 0 {name=Mbuf1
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
C {lab_pin.sym} 280 1110 0 1 {name=l72 sig_type=std_logic lab=s_buf}
C {lab_pin.sym} 280 1170 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 1140 0 0 {name=l74 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 1140 0 1 {name=l75 sig_type=std_logic lab=vssa}
T {unit} 320 1176 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1140 0 0 {name=Mbuf2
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
C {lab_pin.sym} 540 1110 0 1 {name=l76 sig_type=std_logic lab=s_buf}
C {lab_pin.sym} 540 1170 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 1140 0 0 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 1140 0 1 {name=l79 sig_type=std_logic lab=vssa}
T {unit} 580 1176 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1280 0 0 {name=MC_cmp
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
C {lab_pin.sym} 20 1250 0 1 {name=l92 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 20 1310 0 1 {name=l93 sig_type=std_logic lab=s_cmp}
C {lab_pin.sym} -20 1280 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1280 0 1 {name=l95 sig_type=std_logic lab=vssa}
T {ib_cmp: 1 uA = 1 units; cascode W 2 nf 1} 60 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1400 0 0 {name=Mcmp1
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
C {lab_pin.sym} 280 1370 0 1 {name=l96 sig_type=std_logic lab=s_cmp}
C {lab_pin.sym} 280 1430 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 1400 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 1400 0 1 {name=l99 sig_type=std_logic lab=vssa}
T {unit} 320 1436 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1540 0 0 {name=MC_vrst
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
C {lab_pin.sym} 20 1510 0 1 {name=l104 sig_type=std_logic lab=ib_vrst}
C {lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=s_vrst}
C {lab_pin.sym} -20 1540 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1540 0 1 {name=l107 sig_type=std_logic lab=vssa}
T {ib_vrst: 2 uA = 2 units; cascode W 4 nf 2} 60 1576 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1660 0 0 {name=Mvrst1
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
C {lab_pin.sym} 280 1630 0 1 {name=l108 sig_type=std_logic lab=s_vrst}
C {lab_pin.sym} 280 1690 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 240 1660 0 0 {name=l110 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 1660 0 1 {name=l111 sig_type=std_logic lab=vssa}
T {unit} 320 1696 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1660 0 0 {name=Mvrst2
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
C {lab_pin.sym} 540 1630 0 1 {name=l112 sig_type=std_logic lab=s_vrst}
C {lab_pin.sym} 540 1690 0 1 {name=l113 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 1660 0 0 {name=l114 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 1660 0 1 {name=l115 sig_type=std_logic lab=vssa}
T {unit} 580 1696 0 0 0.2 0.2 {}
