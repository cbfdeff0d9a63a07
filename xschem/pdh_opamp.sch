v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_opamp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=vdda}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vssa}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=inn}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=h}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=trim_l}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=trim_r}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=cal}
C {ipin.sym} -300 -20 0 0 {name=p9 lab=calb}
C {ipin.sym} -300 0 0 0 {name=p10 lab=preset}
C {ipin.sym} -300 20 0 0 {name=p11 lab=trk}
C {iopin.sym} -300 40 0 0 {name=p12 lab=sense}
C {iopin.sym} -300 60 0 0 {name=p13 lab=x}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 W=4 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {bias diode: pdh_bias sinks 5 uA, 1 uA a 2 um finger} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MT W=20 L=2 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -30 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l7 sig_type=std_logic lab=vdda}
T {tail 10 uA: gm1 near 76 uS, so the loop time constant Cc/gm1 near 3 pct stays at 40 ns} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M1 W=80 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l8 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {input pair, (-) side onto the mirror's folding node; 160 um2 for offset, weak inversion} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M2 W=80 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l12 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 1780 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {input pair, (+) side onto the X-side folding node, where Cc enters} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MB1 W=4 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {1 uA into the NMOS reference} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MN0 W=2 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l20 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l23 sig_type=std_logic lab=vssa}
T {NMOS reference diode, long: sinks of low gm against the pair} 660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M3a W=12 L=16 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l24 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 230 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 200 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {folding sink 14.6 uA: above the tail and the trim DAC's share together, so a full swing of the pair never cuts a folding cascode off, and 9.4 uA left in each folding branch, three times the 2.7 uA that Cc draws at 0.92 V/us} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=M3b W=12 L=16 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l28 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 1780 200 0 0 {name=l29 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1820 230 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 200 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {folding sink, X side (2 um fingers: the 3 um bin of this model has a negative pclm)} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M4a W=4 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 20 400 0 1 {name=l35 sig_type=std_logic lab=vssa}
T {regulated NMOS cascode} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M4b W=4 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l36 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 430 0 1 {name=l38 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 620 400 0 1 {name=l39 sig_type=std_logic lab=vssa}
T {regulated NMOS cascode into X; small, so its gate loads the boost amplifier little and its drain loads X little} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MGA W=6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l40 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 1220 430 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 400 0 1 {name=l43 sig_type=std_logic lab=vssa}
T {gain boost of M4a} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=MGM W=8 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l44 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1780 400 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 370 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 400 0 1 {name=l47 sig_type=std_logic lab=vdda}
T {boost current 4.8 uA: the boost bandwidth, gm of MGA over the gate load, keeps trim_r low-impedance for Cc up to the local crossover} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MGB W=6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 sig_type=std_logic lab=gb}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 20 630 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {gain boost of M4b, twin of MGA} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MGL W=8 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l52 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 600 0 0 {name=l53 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 570 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 600 0 1 {name=l55 sig_type=std_logic lab=vdda}
T {boost current 4.8 uA} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MN1 W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l56 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1180 600 0 0 {name=l57 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 630 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 600 0 1 {name=l59 sig_type=std_logic lab=vssa}
T {PMOS cascode bias current} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=MPC W=0.42 L=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l60 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1780 600 0 0 {name=l61 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1820 570 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 600 0 1 {name=l63 sig_type=std_logic lab=vdda}
T {PMOS cascode bias diode: M7 sits 0.15 V above its Vdsat at every corner} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M7a W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l64 sig_type=std_logic lab=m7a}
C {lab_pin.sym} -20 800 0 0 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 770 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {top mirror; L=2 halves its share of the input offset, W/L kept for M7's headroom} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=M7b W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l68 sig_type=std_logic lab=m7b}
C {lab_pin.sym} 580 800 0 0 {name=l69 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 770 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 800 0 1 {name=l71 sig_type=std_logic lab=vdda}
T {top mirror, X side} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=M8a W=24 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l72 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 800 0 0 {name=l73 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 770 0 1 {name=l74 sig_type=std_logic lab=m7a}
C {lab_pin.sym} 1220 800 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {mirror cascode} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 800 0 0 {name=M8b W=24 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 800 0 0 {name=l77 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1820 770 0 1 {name=l78 sig_type=std_logic lab=m7b}
C {lab_pin.sym} 1820 800 0 1 {name=l79 sig_type=std_logic lab=vdda}
T {cascode into X; narrow for a light X, since X stays at least 0.6 V below its headroom limit once M5 carries the standing current; L=4, because at L=2 its impact-ionisation current at 70 C cut the gain to X to 600} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MN2 W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l80 sig_type=std_logic lab=p6}
C {lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 1030 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l83 sig_type=std_logic lab=vssa}
T {M6 gate bias current} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MP6 W=0.42 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l84 sig_type=std_logic lab=p6}
C {lab_pin.sym} 580 1000 0 0 {name=l85 sig_type=std_logic lab=p6}
C {lab_pin.sym} 620 970 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1000 0 1 {name=l87 sig_type=std_logic lab=vdda}
T {M6 gate near vdda - 2.5 V: M5 keeps 0.4 V above its Vdsat at full current, M6 stays saturated with H at 1.3 V} 660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=Cc model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l88 sig_type=std_logic lab=h}
C {lab_pin.sym} 1200 1030 0 0 {name=l89 sig_type=std_logic lab=trim_r}
T {Cc 2.9 pF from H into trim_r (indirect Miller): crossover gm1/Cc 3.5 to 4 MHz; the regulated cascode pins trim_r, so Cc stays on it in every mode} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1000 0 0 {name=TGn W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l90 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 1000 0 0 {name=l91 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1820 1030 0 1 {name=l92 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1820 1000 0 1 {name=l93 sig_type=std_logic lab=vssa}
T {X to M5's gate except in CAL and HOLD} 1860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=TGp W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 1170 0 1 {name=l96 sig_type=std_logic lab=g5}
C {lab_pin.sym} 20 1200 0 1 {name=l97 sig_type=std_logic lab=vdda}
T {X to M5's gate, PMOS half} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=CL W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l98 sig_type=std_logic lab=g5}
C {lab_pin.sym} 580 1200 0 0 {name=l99 sig_type=std_logic lab=calb}
C {lab_pin.sym} 620 1170 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1200 0 1 {name=l101 sig_type=std_logic lab=vdda}
T {clamps M5's gate to vdda in CAL and HOLD; long, so it leaks little into g5 when off} 660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l102 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1220 1170 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1200 0 1 {name=l105 sig_type=std_logic lab=vdda}
T {output device: L=1, so its own output conductance stays small against gm of M6 at 1 pct of the charging current} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l106 sig_type=std_logic lab=h}
C {lab_pin.sym} 1780 1200 0 0 {name=l107 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1820 1170 0 1 {name=l108 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1820 1200 0 1 {name=l109 sig_type=std_logic lab=vdda}
T {fixed-gate cascode: X swing at loop opening never reaches H; one narrow finger keeps n56 light, whose pole gm6/C sets the margin at 1 pct} 1860 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=M5r W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l110 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 1400 0 0 {name=l111 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1370 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1400 0 1 {name=l113 sig_type=std_logic lab=vdda}
T {replica of M5 on X for CAL: it trips where M5 carries the standing current and the keep-alive current, as TRACK settles with the input at baseline} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=Msr W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l114 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 1400 0 0 {name=l115 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 1430 0 1 {name=l116 sig_type=std_logic lab=sr}
C {lab_pin.sym} 620 1400 0 1 {name=l117 sig_type=std_logic lab=vssa}
T {replica sink switch, on in CAL} 660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1400 0 0 {name=Mtr W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l118 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1180 1400 0 0 {name=l119 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1220 1430 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 1400 0 1 {name=l121 sig_type=std_logic lab=vssa}
T {replica sink, twin of the keep-alive sink MK1} 1260 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1400 0 0 {name=M5p W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l122 sig_type=std_logic lab=vtrip}
C {lab_pin.sym} 1780 1400 0 0 {name=l123 sig_type=std_logic lab=vtrip}
C {lab_pin.sym} 1820 1370 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 1400 0 1 {name=l125 sig_type=std_logic lab=vdda}
T {trip diode: one copy of M5 at the standing current, which also presets X} 1860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=Msp W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l126 sig_type=std_logic lab=vtrip}
C {lab_pin.sym} -20 1600 0 0 {name=l127 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 1630 0 1 {name=l128 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1600 0 1 {name=l129 sig_type=std_logic lab=vssa}
T {trip sink switch} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1600 0 0 {name=Mtp W=4 L=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l130 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 1600 0 0 {name=l131 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 1630 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1600 0 1 {name=l133 sig_type=std_logic lab=vssa}
T {trip sink, twin of the standing sink MS} 660 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1600 0 0 {name=Ipp W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l134 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1180 1600 0 0 {name=l135 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 1570 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1600 0 1 {name=l137 sig_type=std_logic lab=vdda}
T {preset inverter} 1260 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1600 0 0 {name=Ipn W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l138 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1780 1600 0 0 {name=l139 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1820 1630 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1600 0 1 {name=l141 sig_type=std_logic lab=vssa}
T {preset inverter} 1860 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MPS W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l142 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1800 0 0 {name=l143 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 20 1770 0 1 {name=l144 sig_type=std_logic lab=vtrip}
C {lab_pin.sym} 20 1800 0 1 {name=l145 sig_type=std_logic lab=vdda}
T {presets X to the trip level at each bit's first clock} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1800 0 0 {name=MZn W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l146 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 1800 0 0 {name=l147 sig_type=std_logic lab=preset}
C {lab_pin.sym} 620 1830 0 1 {name=l148 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 1800 0 1 {name=l149 sig_type=std_logic lab=vssa}
T {presets the sense node: shorts the first inverter to its own threshold at each bit's first clock} 660 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MZp W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l150 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1180 1800 0 0 {name=l151 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1220 1770 0 1 {name=l152 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 1800 0 1 {name=l153 sig_type=std_logic lab=vdda}
T {sense preset, PMOS half} 1260 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=I1p W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l154 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 1800 0 0 {name=l155 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 1770 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 1800 0 1 {name=l157 sig_type=std_logic lab=vdda}
T {first sense inverter, auto-zeroed: a few mV on sn after the preset give a full level after the second} 1860 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=I1n W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l158 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 2000 0 0 {name=l159 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 2030 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2000 0 1 {name=l161 sig_type=std_logic lab=vssa}
T {first sense inverter} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2000 0 0 {name=I2p W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l162 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 2000 0 0 {name=l163 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 1970 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 2000 0 1 {name=l165 sig_type=std_logic lab=vdda}
T {sense = 1: X below the trip level (code too low)} 660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=I2n W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l166 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 2000 0 0 {name=l167 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 2030 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 2000 0 1 {name=l169 sig_type=std_logic lab=vssa}
T {second sense inverter} 1260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2000 0 0 {name=MKB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l170 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1780 2000 0 0 {name=l171 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1970 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 2000 0 1 {name=l173 sig_type=std_logic lab=vdda}
T {keep-alive reference, about 35 nA} 1860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2200 0 0 {name=MKD W=0.42 L=2 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l174 sig_type=std_logic lab=kb}
C {lab_pin.sym} -20 2200 0 0 {name=l175 sig_type=std_logic lab=kb}
C {lab_pin.sym} 20 2230 0 1 {name=l176 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2200 0 1 {name=l177 sig_type=std_logic lab=vssa}
T {keep-alive diode, 6 units} 60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2200 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l178 sig_type=std_logic lab=ks}
C {lab_pin.sym} 580 2200 0 0 {name=l179 sig_type=std_logic lab=kb}
C {lab_pin.sym} 620 2230 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 2200 0 1 {name=l181 sig_type=std_logic lab=vssa}
T {keep-alive sink of 0.4 to 0.6 nA on H in TRACK: above the upward leakage at 70 C, and at most 0.2 mV lost between a 15 mV peak and HOLD} 660 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2200 0 0 {name=MK2 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l182 sig_type=std_logic lab=h}
C {lab_pin.sym} 1180 2200 0 0 {name=l183 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 2230 0 1 {name=l184 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1220 2200 0 1 {name=l185 sig_type=std_logic lab=vssa}
T {keep-alive switch on H's side, on in TRACK only: below the sink it kept draining H in HOLD} 1260 2160 0 0 0.2 0.2 {}
C {capa.sym} 1800 2200 0 0 {name=Cwx value=5f m=1}
C {lab_pin.sym} 1800 2170 0 0 {name=l186 sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 2230 0 0 {name=l187 sig_type=std_logic lab=vssa}
T {estimated wire load on X until drawn} 1860 2160 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cwf1 value=10f m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l188 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 0 2430 0 0 {name=l189 sig_type=std_logic lab=vssa}
T {estimated wire load on trim_l: across the input pair and to the trim DAC} 60 2360 0 0 0.2 0.2 {}
C {capa.sym} 600 2400 0 0 {name=Cwf2 value=10f m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l190 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 600 2430 0 0 {name=l191 sig_type=std_logic lab=vssa}
T {estimated wire load on trim_r: across the input pair, to the trim DAC and Cc} 660 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=Cza model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l224 sig_type=std_logic lab=za}
C {lab_pin.sym} 1200 2430 0 0 {name=l225 sig_type=std_logic lab=vssa}
T {blocks dc through MLa} 1260 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=Czb model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l226 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1800 2430 0 0 {name=l227 sig_type=std_logic lab=vssa}
T {blocks dc through MLb, so the boost keeps its full gain at dc (trim_r then holds against X) and is flat near 7 above 2 MHz} 1860 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2600 0 0 {name=MLa W=0.42 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l204 sig_type=std_logic lab=za}
C {lab_pin.sym} 580 2600 0 0 {name=l205 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 2630 0 1 {name=l206 sig_type=std_logic lab=ga}
C {lab_pin.sym} 620 2600 0 1 {name=l207 sig_type=std_logic lab=vdda}
T {boost load in series with Cza: twin of MLb} 660 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2600 0 0 {name=MLb W=0.42 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l208 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1180 2600 0 0 {name=l209 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 2630 0 1 {name=l210 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1220 2600 0 1 {name=l211 sig_type=std_logic lab=vdda}
T {boost load near 200 kOhm in series with Czb: the boost gain flattens near 7 above 2 MHz, which damps the boost loop, whose source node carries Cc (with a plain current-source load it rang near 20 MHz)} 1260 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2600 0 0 {name=MS W=4 L=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=l212 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1780 2600 0 0 {name=l213 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1820 2630 0 1 {name=l214 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 2600 0 1 {name=l215 sig_type=std_logic lab=vssa}
T {standing sink of 4 uA on M5 in every mode: gm5 and the loop second pole vary by less than 2 between full and keep-alive current; with M5 clamped it holds n56 low, below the gate of M6} 1860 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2800 0 0 {name=Mts W=4 L=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l216 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 2800 0 0 {name=l217 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 2830 0 1 {name=l218 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2800 0 1 {name=l219 sig_type=std_logic lab=vssa}
T {replica sink, twin of the standing sink MS} 60 2760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2800 0 0 {name=MP6c W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l220 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 2800 0 0 {name=l221 sig_type=std_logic lab=calb}
C {lab_pin.sym} 620 2830 0 1 {name=l222 sig_type=std_logic lab=p6}
C {lab_pin.sym} 620 2800 0 1 {name=l223 sig_type=std_logic lab=vdda}
T {ties the gate of M6 to vdda while M5 is clamped: MS holds n56 low then, and with its gate at the bias M6 would leak H into MS from H near 0.8 V above the gate} 660 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2800 0 0 {name=MXL W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l228 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 2800 0 0 {name=l229 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1220 2830 0 1 {name=l230 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 2800 0 1 {name=l231 sig_type=std_logic lab=vssa}
T {keeps X above trim_r when the loop is open: in HOLD X runs to a rail with the residual offset, and at the low rail M4b left saturation, trim_r fell 5 mV and Cc carried it onto H (130 uV/us of droop); it follows gb, so it holds X about 0.3 V above trim_r and is off over the tracking range} 1260 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3000 0 0 {name=MCB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l300 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3000 0 0 {name=l301 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3030 0 1 {name=l302 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 3000 0 1 {name=l303 sig_type=std_logic lab=vdda}
T {clamp bias, twin of MKB: about 20 nA} 60 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3000 0 0 {name=MCD W=4.2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l304 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 3000 0 0 {name=l305 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 3030 0 1 {name=l306 sig_type=std_logic lab=ca}
C {lab_pin.sym} 620 3000 0 1 {name=l307 sig_type=std_logic lab=vssa}
T {clamp level shifter: ten times MNC, so MNC carries under 0.1 uA while M5 conducts} 660 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MCR W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l308 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1180 3000 0 0 {name=l309 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1220 3030 0 1 {name=l310 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 3000 0 1 {name=l311 sig_type=std_logic lab=vdda}
T {replica of M6 at the clamp bias: ca sits at M6's source voltage for about 20 nA} 1260 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3000 0 0 {name=MNC W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l312 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 3000 0 0 {name=l313 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1820 3030 0 1 {name=l314 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1820 3000 0 1 {name=l315 sig_type=std_logic lab=vssa}
T {n56 clamp: with M5 off it feeds MS, so n56 stops a few hundred mV below M6's turn-on instead of falling to 0 V, and M5's turn-on from off no longer kicks H by about 1.4 mV} 1860 2960 0 0 0.2 0.2 {}
