v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_rstsw: NMOS reset switch h to vrst; gate g fed from rst through 800 k and 1 pF (falls with tau 0.8 us)} 0 -400 0 0 0.4 0.4 {}
T {No vdda in this cell: rst (0 / vdda from the up-shifter) is the gate supply. Rising: MD (rst diode) lifts g to about} 0 -360 0 0 0.2 0.2 {}
T {rst - 1.3 V in tens of ns, R1-R8 finish the rise. Falling: MD is off (Vgs = 0), g decays through R1-R8 into rst: the} 0 -340 0 0 0.2 0.2 {}
T {switch goes from 16 k to off over about 1 us, slowly enough for the loop to take over the reset current.} 0 -320 0 0 0.2 0.2 {}
T {Off: g = 0, vrst 0.28 V, VGS = -0.28 V. Only MSW touches h (drain area 0.5 x 0.29 um2).} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=h}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vrst}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=rst}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSW
W=0.5
L=1.7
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {MSW W 0.5 / L 1.7: 16 k at VGS = vdda - 0.28 V (15.9-16.5 k over corners; 18 k with pdh_vrst's 2 k)} 60 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MD
W=5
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
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {MD W 5 / L 0.5: fast rise of g to rst - Vth (wide: its subthreshold tail sets the clearing time); off when rst falls (gate = source = 0)} 460 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R1
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l13 sig_type=std_logic lab=rst}
C {lab_pin.sym} 0 280 0 1 {name=l14 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 250 0 0 {name=l15 sig_type=std_logic lab=vssa}
T {R1-R8: 8 x 100 k in series (0.35 x 90 um each, straight segments)} 60 286 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 250 0 0 {name=R2
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 220 0 1 {name=l16 sig_type=std_logic lab=r1}
C {lab_pin.sym} 200 280 0 1 {name=l17 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 250 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=R3
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 220 0 1 {name=l19 sig_type=std_logic lab=r2}
C {lab_pin.sym} 400 280 0 1 {name=l20 sig_type=std_logic lab=r3}
C {lab_pin.sym} 380 250 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 250 0 0 {name=R4
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l22 sig_type=std_logic lab=r3}
C {lab_pin.sym} 600 280 0 1 {name=l23 sig_type=std_logic lab=r4}
C {lab_pin.sym} 580 250 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=R5
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 220 0 1 {name=l25 sig_type=std_logic lab=r4}
C {lab_pin.sym} 800 280 0 1 {name=l26 sig_type=std_logic lab=r5}
C {lab_pin.sym} 780 250 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=R6
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 220 0 1 {name=l28 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1000 280 0 1 {name=l29 sig_type=std_logic lab=r6}
C {lab_pin.sym} 980 250 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=R7
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=l31 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1200 280 0 1 {name=l32 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1180 250 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 250 0 0 {name=R8
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 220 0 1 {name=l34 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1400 280 0 1 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 250 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 480 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {C1 1.0 pF MIM on g (the gate itself adds 3 fF): tau = 0.8 us} 60 486 0 0 0.2 0.2 {}
