v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_trimdac: 7-bit steered PMOS current DAC from one unit, plus a half unit fixed on out_l and a half unit steered by thalf} -400 -720 0 0 0.35 0.35 {}
T {R0 is the reference diode: 116 units at 1 uA, so a unit carries 9 to 9.7 nA. Every current here is a count of this one unit,
each bit one device with mult = m. Each bit source feeds a PMOS pair that steers it to out_l while its t is 0, to out_r while it is 1.} -400 -660 0 0 0.2 0.2 {}
T {bit 6: 64 units of 20 um2; checks at tt give a unit
sigma of 4.7 pct (200 devices) and a DNL sigma of
0.6 LSB from 63 to 64 (60 DACs), twice the 0.3 LSB
first estimated} 650 -330 0 0 0.18 0.18 {}
T {t6 = 0: bit 6 to out_l
t6 = 1: bit 6 to out_r} 340 10 0 0 0.18 0.18 {}
T {bit 5: 32 units} 1290 -330 0 0 0.18 0.18 {}
T {t5 = 0: bit 5 to out_l
t5 = 1: bit 5 to out_r} 980 10 0 0 0.18 0.18 {}
T {bit 4: 16 units} 1930 -330 0 0 0.18 0.18 {}
T {t4 = 0: bit 4 to out_l
t4 = 1: bit 4 to out_r} 1620 10 0 0 0.18 0.18 {}
T {bit 3: 8 units} 2570 -330 0 0 0.18 0.18 {}
T {t3 = 0: bit 3 to out_l
t3 = 1: bit 3 to out_r} 2260 10 0 0 0.18 0.18 {}
T {bit 2: 4 units} 3210 -330 0 0 0.18 0.18 {}
T {t2 = 0: bit 2 to out_l
t2 = 1: bit 2 to out_r} 2900 10 0 0 0.18 0.18 {}
T {bit 1: 2 units} 3850 -330 0 0 0.18 0.18 {}
T {t1 = 0: bit 1 to out_l
t1 = 1: bit 1 to out_r} 3540 10 0 0 0.18 0.18 {}
T {bit 0: 1 unit; a step of 2 units is
0.28 mV at gm1 = 68 uS and 0.29 mV
at ff_hot, range +-64 steps} 4490 -330 0 0 0.18 0.18 {}
T {t0 = 0: bit 0 to out_l
t0 = 1: bit 0 to out_r} 4180 10 0 0 0.18 0.18 {}
T {MF1, MF2: fixed half unit on out_l; two units in series
give 0.50 to 0.51 of a unit with a sigma of 3.2 pct
(0.02 LSB of the half step); a single W=1 L=10 device
carries 1.01 units, because of the narrow-width shift
(200-device checks at tt)} 5010 -40 0 0 0.18 0.18 {}
T {MS1, MS2: steered half unit; with the fixed half, exactly
the old fixed unit on out_l while thalf = 0, so code 64
stays exactly zero} 5770 -400 0 0 0.18 0.18 {}
T {thalf = 0: half unit to out_l
thalf = 1: half unit to out_r, half a step, a
ratio-matched DAC step for the rounding decision
of CAL, not an offset current sized to cancel an error} 5460 10 0 0 0.18 0.18 {}
T {vssa is not used inside (port kept for the common pin list).} -400 500 0 0 0.18 0.18 {}
N 0 -330 0 -440 {}
N 0 -300 0 -330 {}
N -400 -240 0 -240 {}
N 0 -240 0 -270 {}
N -40 -300 -40 -240 {}
N 500 -330 500 -440 {}
N 500 -300 500 -330 {}
N 460 -300 440 -300 {}
N 500 -270 500 -200 {}
N 380 -130 380 -200 {}
N 380 -200 680 -200 {}
N 680 -200 680 -130 {}
N 340 -100 320 -100 {}
N 640 -100 620 -100 {}
N 380 -100 510 -100 {}
N 680 -100 810 -100 {}
N 380 -70 380 -50 {}
N 680 -70 680 -50 {}
N 1140 -330 1140 -440 {}
N 1140 -300 1140 -330 {}
N 1100 -300 1080 -300 {}
N 1140 -270 1140 -200 {}
N 1020 -130 1020 -200 {}
N 1020 -200 1320 -200 {}
N 1320 -200 1320 -130 {}
N 980 -100 960 -100 {}
N 1280 -100 1260 -100 {}
N 1020 -100 1150 -100 {}
N 1320 -100 1450 -100 {}
N 1020 -70 1020 -50 {}
N 1320 -70 1320 -50 {}
N 1780 -330 1780 -440 {}
N 1780 -300 1780 -330 {}
N 1740 -300 1720 -300 {}
N 1780 -270 1780 -200 {}
N 1660 -130 1660 -200 {}
N 1660 -200 1960 -200 {}
N 1960 -200 1960 -130 {}
N 1620 -100 1600 -100 {}
N 1920 -100 1900 -100 {}
N 1660 -100 1790 -100 {}
N 1960 -100 2090 -100 {}
N 1660 -70 1660 -50 {}
N 1960 -70 1960 -50 {}
N 2420 -330 2420 -440 {}
N 2420 -300 2420 -330 {}
N 2380 -300 2360 -300 {}
N 2420 -270 2420 -200 {}
N 2300 -130 2300 -200 {}
N 2300 -200 2600 -200 {}
N 2600 -200 2600 -130 {}
N 2260 -100 2240 -100 {}
N 2560 -100 2540 -100 {}
N 2300 -100 2430 -100 {}
N 2600 -100 2730 -100 {}
N 2300 -70 2300 -50 {}
N 2600 -70 2600 -50 {}
N 3060 -330 3060 -440 {}
N 3060 -300 3060 -330 {}
N 3020 -300 3000 -300 {}
N 3060 -270 3060 -200 {}
N 2940 -130 2940 -200 {}
N 2940 -200 3240 -200 {}
N 3240 -200 3240 -130 {}
N 2900 -100 2880 -100 {}
N 3200 -100 3180 -100 {}
N 2940 -100 3070 -100 {}
N 3240 -100 3370 -100 {}
N 2940 -70 2940 -50 {}
N 3240 -70 3240 -50 {}
N 3700 -330 3700 -440 {}
N 3700 -300 3700 -330 {}
N 3660 -300 3640 -300 {}
N 3700 -270 3700 -200 {}
N 3580 -130 3580 -200 {}
N 3580 -200 3880 -200 {}
N 3880 -200 3880 -130 {}
N 3540 -100 3520 -100 {}
N 3840 -100 3820 -100 {}
N 3580 -100 3710 -100 {}
N 3880 -100 4010 -100 {}
N 3580 -70 3580 -50 {}
N 3880 -70 3880 -50 {}
N 4340 -330 4340 -440 {}
N 4340 -300 4340 -330 {}
N 4300 -300 4280 -300 {}
N 4340 -270 4340 -200 {}
N 4220 -130 4220 -200 {}
N 4220 -200 4520 -200 {}
N 4520 -200 4520 -130 {}
N 4180 -100 4160 -100 {}
N 4480 -100 4460 -100 {}
N 4220 -100 4350 -100 {}
N 4520 -100 4650 -100 {}
N 4220 -70 4220 -50 {}
N 4520 -70 4520 -50 {}
N 4980 -330 4980 -440 {}
N 4980 -270 4980 -190 {}
N 4980 -300 4980 -330 {}
N 4980 -160 5110 -160 {}
N 4940 -300 4920 -300 {}
N 4940 -160 4920 -160 {}
N 4980 -130 4980 -110 {}
N 5620 -430 5620 -460 {}
N 5620 -460 5620 -440 {}
N 5620 -370 5620 -290 {}
N 5620 -400 5620 -430 {}
N 5620 -260 5750 -260 {}
N 5580 -400 5560 -400 {}
N 5580 -260 5560 -260 {}
N 5620 -230 5620 -200 {}
N 5500 -130 5500 -200 {}
N 5500 -200 5880 -200 {}
N 5880 -200 5880 -130 {}
N 5460 -100 5440 -100 {}
N 5840 -100 5820 -100 {}
N 5500 -100 5630 -100 {}
N 5880 -100 6010 -100 {}
N 5500 -70 5500 -50 {}
N 5880 -70 5880 -50 {}
N -400 -440 5660 -440 {}
N -400 160 -340 160 {}
N -400 200 -340 200 {}
N -400 240 -340 240 {}
N -400 280 -340 280 {}
N -400 320 -340 320 {}
N -400 360 -340 360 {}
N -400 400 -340 400 {}
N -400 440 -340 440 {}
N -100 160 -40 160 {}
N -100 200 -40 200 {}
N -100 240 -40 240 {}
N -100 280 -40 280 {}
N -100 320 -40 320 {}
N -100 360 -40 360 {}
N -100 400 -40 400 {}
N -100 440 -40 440 {}
N 200 160 260 160 {}
N 200 200 260 200 {}
N 200 240 260 240 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -300 0 0 {name=R0 W=2 L=10 nf=1 mult=116 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=B6 W=2 L=10 nf=1 mult=64 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -300 0 0 {name=B5 W=2 L=10 nf=1 mult=32 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -300 0 0 {name=B4 W=2 L=10 nf=1 mult=16 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=B3 W=2 L=10 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -300 0 0 {name=B2 W=2 L=10 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3680 -300 0 0 {name=B1 W=2 L=10 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4320 -300 0 0 {name=B0 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -100 0 0 {name=S6l W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -100 0 0 {name=S6r W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=S5l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -100 0 0 {name=S5r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -100 0 0 {name=S4l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -100 0 0 {name=S4r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -100 0 0 {name=S3l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -100 0 0 {name=S3r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -100 0 0 {name=S2l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3220 -100 0 0 {name=S2r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3560 -100 0 0 {name=S1l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -100 0 0 {name=S1r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -100 0 0 {name=S0l W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -100 0 0 {name=S0r W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4960 -300 0 0 {name=MF1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4960 -160 0 0 {name=MF2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 -400 0 0 {name=MS1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 -260 0 0 {name=MS2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5480 -100 0 0 {name=SHl W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5860 -100 0 0 {name=SHr W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} -400 -440 0 1 {name=p0 lab=vdda}
C {iopin.sym} 200 240 0 1 {name=p1 lab=vssa}
C {ipin.sym} -400 -240 0 1 {name=p2 lab=ib}
C {ipin.sym} -400 160 0 0 {name=p3 lab=t6}
C {ipin.sym} -400 200 0 0 {name=p4 lab=t5}
C {ipin.sym} -400 240 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 280 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 320 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 360 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 400 0 0 {name=p9 lab=t0}
C {ipin.sym} -100 160 0 0 {name=p10 lab=tb6}
C {ipin.sym} -100 200 0 0 {name=p11 lab=tb5}
C {ipin.sym} -100 240 0 0 {name=p12 lab=tb4}
C {ipin.sym} -100 280 0 0 {name=p13 lab=tb3}
C {ipin.sym} -100 320 0 0 {name=p14 lab=tb2}
C {ipin.sym} -100 360 0 0 {name=p15 lab=tb1}
C {ipin.sym} -100 400 0 0 {name=p16 lab=tb0}
C {ipin.sym} -400 440 0 0 {name=p17 lab=thalf}
C {ipin.sym} -100 440 0 0 {name=p18 lab=tbhalf}
C {iopin.sym} 200 160 0 1 {name=p19 lab=out_l}
C {iopin.sym} 200 200 0 1 {name=p20 lab=out_r}
C {lab_pin.sym} 440 -300 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_wire.sym} 600 -200 0 0 {name=l2 sig_type=std_logic lab=d6}
C {lab_pin.sym} 320 -100 0 0 {name=l3 sig_type=std_logic lab=t6}
C {lab_pin.sym} 620 -100 0 0 {name=l4 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 510 -100 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 810 -100 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -50 3 0 {name=l7 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 680 -50 3 0 {name=l8 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1080 -300 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_wire.sym} 1240 -200 0 0 {name=l10 sig_type=std_logic lab=d5}
C {lab_pin.sym} 960 -100 0 0 {name=l11 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1260 -100 0 0 {name=l12 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1150 -100 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1450 -100 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -50 3 0 {name=l15 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 1320 -50 3 0 {name=l16 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 1720 -300 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_wire.sym} 1880 -200 0 0 {name=l18 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1600 -100 0 0 {name=l19 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1900 -100 0 0 {name=l20 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1790 -100 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2090 -100 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 -50 3 0 {name=l23 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 1960 -50 3 0 {name=l24 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 2360 -300 0 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_wire.sym} 2520 -200 0 0 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2240 -100 0 0 {name=l27 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2540 -100 0 0 {name=l28 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2430 -100 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2730 -100 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2300 -50 3 0 {name=l31 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 2600 -50 3 0 {name=l32 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 3000 -300 0 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_wire.sym} 3160 -200 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2880 -100 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3180 -100 0 0 {name=l36 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3070 -100 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3370 -100 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2940 -50 3 0 {name=l39 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 3240 -50 3 0 {name=l40 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 3640 -300 0 0 {name=l41 sig_type=std_logic lab=ib}
C {lab_wire.sym} 3800 -200 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3520 -100 0 0 {name=l43 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3820 -100 0 0 {name=l44 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 3710 -100 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4010 -100 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3580 -50 3 0 {name=l47 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 3880 -50 3 0 {name=l48 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 4280 -300 0 0 {name=l49 sig_type=std_logic lab=ib}
C {lab_wire.sym} 4440 -200 0 0 {name=l50 sig_type=std_logic lab=d0}
C {lab_pin.sym} 4160 -100 0 0 {name=l51 sig_type=std_logic lab=t0}
C {lab_pin.sym} 4460 -100 0 0 {name=l52 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 4350 -100 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4650 -100 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4220 -50 3 0 {name=l55 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 4520 -50 3 0 {name=l56 sig_type=std_logic lab=out_r}
C {lab_wire.sym} 4980 -210 0 1 {name=l57 sig_type=std_logic lab=mf}
C {lab_pin.sym} 5110 -160 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4920 -300 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4920 -160 0 0 {name=l60 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4980 -110 3 0 {name=l61 sig_type=std_logic lab=out_l}
C {lab_wire.sym} 5620 -310 0 1 {name=l62 sig_type=std_logic lab=ms}
C {lab_pin.sym} 5750 -260 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5560 -400 0 0 {name=l64 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5560 -260 0 0 {name=l65 sig_type=std_logic lab=ib}
C {lab_wire.sym} 5720 -200 0 0 {name=l66 sig_type=std_logic lab=dh}
C {lab_pin.sym} 5440 -100 0 0 {name=l67 sig_type=std_logic lab=thalf}
C {lab_pin.sym} 5820 -100 0 0 {name=l68 sig_type=std_logic lab=tbhalf}
C {lab_pin.sym} 5630 -100 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 6010 -100 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5500 -50 3 0 {name=l71 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 5880 -50 3 0 {name=l72 sig_type=std_logic lab=out_r}
C {lab_pin.sym} -340 160 0 1 {name=l73 sig_type=std_logic lab=t6}
C {lab_pin.sym} -340 200 0 1 {name=l74 sig_type=std_logic lab=t5}
C {lab_pin.sym} -340 240 0 1 {name=l75 sig_type=std_logic lab=t4}
C {lab_pin.sym} -340 280 0 1 {name=l76 sig_type=std_logic lab=t3}
C {lab_pin.sym} -340 320 0 1 {name=l77 sig_type=std_logic lab=t2}
C {lab_pin.sym} -340 360 0 1 {name=l78 sig_type=std_logic lab=t1}
C {lab_pin.sym} -340 400 0 1 {name=l79 sig_type=std_logic lab=t0}
C {lab_pin.sym} -340 440 0 1 {name=l80 sig_type=std_logic lab=thalf}
C {lab_pin.sym} -40 160 0 1 {name=l81 sig_type=std_logic lab=tb6}
C {lab_pin.sym} -40 200 0 1 {name=l82 sig_type=std_logic lab=tb5}
C {lab_pin.sym} -40 240 0 1 {name=l83 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -40 280 0 1 {name=l84 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -40 320 0 1 {name=l85 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -40 360 0 1 {name=l86 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -40 400 0 1 {name=l87 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -40 440 0 1 {name=l88 sig_type=std_logic lab=tbhalf}
C {lab_pin.sym} 260 160 0 1 {name=l89 sig_type=std_logic lab=out_l}
C {lab_pin.sym} 260 200 0 1 {name=l90 sig_type=std_logic lab=out_r}
C {lab_pin.sym} 260 240 0 1 {name=l91 sig_type=std_logic lab=vssa}
