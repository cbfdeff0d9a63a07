v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_trimdac} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=vdda}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vssa}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ib}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=t6}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=t5}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=t4}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=t3}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=t2}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=t1}
C {ipin.sym} -300 -20 0 0 {name=p9 lab=t0}
C {ipin.sym} -300 0 0 0 {name=p10 lab=tb6}
C {ipin.sym} -300 20 0 0 {name=p11 lab=tb5}
C {ipin.sym} -300 40 0 0 {name=p12 lab=tb4}
C {ipin.sym} -300 60 0 0 {name=p13 lab=tb3}
C {ipin.sym} -300 80 0 0 {name=p14 lab=tb2}
C {ipin.sym} -300 100 0 0 {name=p15 lab=tb1}
C {ipin.sym} -300 120 0 0 {name=p16 lab=tb0}
C {ipin.sym} -300 140 0 0 {name=p17 lab=thalf}
C {ipin.sym} -300 160 0 0 {name=p18 lab=tbhalf}
C {iopin.sym} -300 180 0 0 {name=p19 lab=out_l}
C {iopin.sym} -300 200 0 0 {name=p20 lab=out_r}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=R0 W=2 L=10 nf=1 mult=116 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {reference diode: 116 units at 1 uA, so a unit carries 9 to 9.7 nA; every current here is a count of this one unit, each bit one device with mult = m} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=B6 W=2 L=10 nf=1 mult=64 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l8 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {bit 6: 64 units of 20 um2; checks at tt give a unit sigma of 4.7 pct (200 devices) and a DNL sigma of 0.6 LSB from 63 to 64 (60 DACs), twice the 0.3 LSB first estimated} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=B5 W=2 L=10 nf=1 mult=32 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l12 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1780 0 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {bit 5: 32 units} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=B4 W=2 L=10 nf=1 mult=16 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=d4}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {bit 4: 16 units} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=B3 W=2 L=10 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l20 sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 170 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 200 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {bit 3: 8 units} 660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=B2 W=2 L=10 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l24 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 170 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 200 0 1 {name=l27 sig_type=std_logic lab=vdda}
T {bit 2: 4 units} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=B1 W=2 L=10 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l28 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 200 0 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 170 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 200 0 1 {name=l31 sig_type=std_logic lab=vdda}
T {bit 1: 2 units} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=B0 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 370 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {bit 0: 1 unit; a step of 2 units is 0.28 mV at gm1 = 68 uS and 0.29 mV at ff_hot, range +-64 steps} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=S6l W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l36 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=t6}
C {lab_pin.sym} 620 370 0 1 {name=l38 sig_type=std_logic lab=d6}
C {lab_pin.sym} 620 400 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {bit 6 to out_l while t6 = 0} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=S6r W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l40 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 1220 370 0 1 {name=l42 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1220 400 0 1 {name=l43 sig_type=std_logic lab=vdda}
T {bit 6 to out_r while t6 = 1} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=S5l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l44 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 1780 400 0 0 {name=l45 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1820 370 0 1 {name=l46 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1820 400 0 1 {name=l47 sig_type=std_logic lab=vdda}
T {bit 5 to out_l while t5 = 0} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=S5r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l48 sig_type=std_logic lab=out_r}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 20 570 0 1 {name=l50 sig_type=std_logic lab=d5}
C {lab_pin.sym} 20 600 0 1 {name=l51 sig_type=std_logic lab=vdda}
T {bit 5 to out_r while t5 = 1} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=S4l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l52 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 580 600 0 0 {name=l53 sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 570 0 1 {name=l54 sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 600 0 1 {name=l55 sig_type=std_logic lab=vdda}
T {bit 4 to out_l while t4 = 0} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=S4r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l56 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1180 600 0 0 {name=l57 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1220 570 0 1 {name=l58 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1220 600 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {bit 4 to out_r while t4 = 1} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=S3l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l60 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 1780 600 0 0 {name=l61 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1820 570 0 1 {name=l62 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 600 0 1 {name=l63 sig_type=std_logic lab=vdda}
T {bit 3 to out_l while t3 = 0} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=S3r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l64 sig_type=std_logic lab=out_r}
C {lab_pin.sym} -20 800 0 0 {name=l65 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 20 770 0 1 {name=l66 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 800 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {bit 3 to out_r while t3 = 1} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=S2l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l68 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 580 800 0 0 {name=l69 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 770 0 1 {name=l70 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 800 0 1 {name=l71 sig_type=std_logic lab=vdda}
T {bit 2 to out_l while t2 = 0} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=S2r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l72 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1180 800 0 0 {name=l73 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 770 0 1 {name=l74 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 800 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {bit 2 to out_r while t2 = 1} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 800 0 0 {name=S1l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l76 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 1780 800 0 0 {name=l77 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1820 770 0 1 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 800 0 1 {name=l79 sig_type=std_logic lab=vdda}
T {bit 1 to out_l while t1 = 0} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=S1r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l80 sig_type=std_logic lab=out_r}
C {lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 20 970 0 1 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {bit 1 to out_r while t1 = 1} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=S0l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l84 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 580 1000 0 0 {name=l85 sig_type=std_logic lab=t0}
C {lab_pin.sym} 620 970 0 1 {name=l86 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 1000 0 1 {name=l87 sig_type=std_logic lab=vdda}
T {bit 0 to out_l while t0 = 0} 660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=S0r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l88 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1180 1000 0 0 {name=l89 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1220 970 0 1 {name=l90 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1220 1000 0 1 {name=l91 sig_type=std_logic lab=vdda}
T {bit 0 to out_r while t0 = 1} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MF1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l92 sig_type=std_logic lab=mf}
C {lab_pin.sym} -20 1200 0 0 {name=l93 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1170 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l95 sig_type=std_logic lab=vdda}
T {fixed half unit on out_l, upper device: two units in series give 0.50 to 0.51 of a unit with a sigma of 3.2 pct (0.02 LSB of the half step); a single W=1 L=10 device carries 1.01 units, because of the narrow-width shift (200-device checks at tt)} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=MF2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l96 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 580 1200 0 0 {name=l97 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1170 0 1 {name=l98 sig_type=std_logic lab=mf}
C {lab_pin.sym} 620 1200 0 1 {name=l99 sig_type=std_logic lab=vdda}
T {fixed half unit, lower device} 660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MS1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l100 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1180 1200 0 0 {name=l101 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 1170 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1200 0 1 {name=l103 sig_type=std_logic lab=vdda}
T {steered half unit, upper device: with the fixed half, exactly the old fixed unit on out_l while thalf = 0, so code 64 stays exactly zero} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=MS2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l104 sig_type=std_logic lab=dh}
C {lab_pin.sym} 1780 1200 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1170 0 1 {name=l106 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1820 1200 0 1 {name=l107 sig_type=std_logic lab=vdda}
T {steered half unit, lower device} 1860 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=SHl W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l108 sig_type=std_logic lab=out_l}
C {lab_pin.sym} -20 1400 0 0 {name=l109 sig_type=std_logic lab=thalf}
C {lab_pin.sym} 20 1370 0 1 {name=l110 sig_type=std_logic lab=dh}
C {lab_pin.sym} 20 1400 0 1 {name=l111 sig_type=std_logic lab=vdda}
T {half unit to out_l while thalf = 0} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=SHr W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l112 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 580 1400 0 0 {name=l113 sig_type=std_logic lab=tbhalf}
C {lab_pin.sym} 620 1370 0 1 {name=l114 sig_type=std_logic lab=dh}
C {lab_pin.sym} 620 1400 0 1 {name=l115 sig_type=std_logic lab=vdda}
T {half unit to out_r while thalf = 1: half a step, a ratio-matched DAC step for the rounding decision of CAL, not an offset current sized to cancel an error} 660 1360 0 0 0.2 0.2 {}
