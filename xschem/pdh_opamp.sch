v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdh_opamp: folded-cascode op-amp with regulated NMOS cascodes, M5 and M6 driving H, and the CAL sense of X} -300 -1180 0 0 0.4 0.4 {}
T {MT: tail 10 uA; gm1 near 76 uS, so the loop time constant Cc/gm1 near 3 pct
   stays at 40 ns
M1, M2: input pair, 160 um2 for offset, weak inversion; M1 (-) onto the folding
   node of the mirror side, M2 (+) onto the X side, where Cc enters
M3a, M3b: folding sinks of 14.6 uA, above the tail and the share of the trim DAC
   together, so a full swing of the pair never cuts a folding cascode off; 9.4 uA
   is left in each folding branch, three times the 2.7 uA that Cc draws at 0.92
   V/us. 2 um fingers, because the 3 um bin of this model has a negative pclm} 1900 -1060 0 0 0.18 0.18 {}
T {M4a, M4b: regulated NMOS cascodes; M4b small, so its gate loads the boost
   amplifier little and its drain loads X little
MGA, MGM and MGB, MGL: gain boost of M4a and M4b, 4.8 uA each; the boost
   bandwidth (gm of MGA over the gate load) keeps trim_r low-impedance for Cc up to
   the local crossover
MLa, Cza and MLb, Czb: boost loads near 200 kOhm in series with a capacitor that
   blocks dc, so the boost keeps its full gain at dc (trim_r then holds against X)
   and is flat near 7 above 2 MHz. This damps the boost loop, whose source node
   carries Cc; with a plain current-source load it rang near 20 MHz} 2387 -1060 0 0 0.18 0.18 {}
T {M7a, M7b: top mirror; L = 2 halves its share of the input offset, W/L kept for
   the headroom of M7
M8a, M8b: mirror cascodes; M8b narrow for a light X, since X stays at least 0.6
   V below its headroom limit once M5 carries the standing current. L = 4, because
   at L = 2 its impact-ionisation current at 70 C cut the gain to X to 600} 2875 -1060 0 0 0.18 0.18 {}
T {MXL: keeps X above trim_r while the loop is open. In HOLD X runs to a rail with
   the residual offset; at the low rail M4b left saturation, trim_r fell 5 mV and
   Cc carried it onto H (130 uV/us of droop). MXL follows gb, so it holds X about
   0.3 V above trim_r and is off over the tracking range
Cc: 2.9 pF from H into trim_r (indirect Miller), crossover gm1/Cc 3.5 to 4 MHz;
   the regulated cascode pins trim_r, so Cc stays on it in every mode
Cwf1, Cwf2, Cwx: estimated wire loads on trim_l, trim_r (across the input pair,
   to the trim DAC and Cc) and X} 3362 -1060 0 0 0.18 0.18 {}
T {TGn, TGp: pass X to the gate of M5 except in CAL and HOLD
CL: clamps the gate of M5 to vdda in CAL and HOLD; long, so it leaks little into
   g5 when off
M5: output device, L = 1, so its own output conductance stays small against gm
   of M6 at 1 pct of the charging current
M6: fixed-gate cascode, so the X swing at loop opening never reaches H; one
   narrow finger keeps n56 light, whose pole gm6/C sets the margin at 1 pct
MS: standing sink of 4 uA on M5 in every mode; gm5 and the second pole of the
   loop vary by less than 2 between full and keep-alive current. With M5 clamped it
   holds n56 low, below the gate of M6} 3880 -1060 0 0 0.18 0.18 {}
T {MNC: n56 clamp; with M5 off it feeds MS, so n56 stops a few hundred mV below the
   turn-on of M6 instead of falling to 0 V, and the turn-on of M5 from off no
   longer kicks H by about 1.4 mV
MK1: keep-alive sink of 0.4 to 0.6 nA on H in TRACK, above the upward leakage at
   70 C; at most 0.2 mV is lost between a 15 mV peak and HOLD
MK2: keep-alive switch on the side of H, on in TRACK only; below the sink it
   kept draining H in HOLD} 4555 -1060 0 0 0.18 0.18 {}
T {M5p, Msp, Mtp: trip diode, one copy of M5 at the standing current, which also
   presets X; its switch, on in CAL; its sink, twin of the standing sink MS
MPS: presets X to the trip level at the first clock of each bit} 5500 -1060 0 0 0.18 0.18 {}
T {M5r, Msr, Mtr, Mts: replica of M5 on X for CAL; it trips where M5 carries the
   standing current and the keep-alive current, as TRACK settles with the input at
   baseline. Msr is on in CAL, Mtr is the twin of the keep-alive sink MK1 and Mts
   of the standing sink MS} 6037 -1060 0 0 0.18 0.18 {}
T {MZn, MZp: preset the sense node, shorting the first inverter to its own
   threshold at the first clock of each bit
I1p, I1n: first sense inverter, auto-zeroed; a few mV on sn after the preset
   give a full level after the second} 6575 -1060 0 0 0.18 0.18 {}
T {I2p, I2n: second sense inverter; sense = 1 while X is below the trip level (code
   too low)
Ipp, Ipn: preset inverter} 7112 -1060 0 0 0.18 0.18 {}
T {MB0: bias diode, pdh_bias sinks 2 uA, 1 uA a 2 um finger; MB1: 1 uA into the
   NMOS reference
MN0: NMOS reference diode, long, for sinks of low gm against the pair} -300 -1060 0 0 0.18 0.18 {}
T {MPC, MN1: PMOS cascode bias diode and its current; M7 sits 0.15 V above its
   Vdsat at every corner
MP6, MN2: gate bias of M6 near vdda - 2.5 V, so M5 keeps 0.4 V above its Vdsat
   at full current and M6 stays saturated with H at 1.3 V} 187 -1060 0 0 0.18 0.18 {}
T {MP6c: ties the gate of M6 to vdda while M5 is clamped. MS holds n56 low then,
   and with its gate at the bias M6 would leak H into MS from H near 0.8 V above
   the gate} 675 -1060 0 0 0.18 0.18 {}
T {MKB, MKD: keep-alive reference, about 35 nA, into a diode of 6 units
MCB: clamp bias, twin of MKB, about 20 nA; MCD: clamp level shifter, ten times
   MNC, so MNC carries under 0.1 uA while M5 conducts; MCR: replica of M6 at the
   clamp bias, so ca sits at the source voltage of M6 for about 20 nA} 1162 -1060 0 0 0.18 0.18 {}
N 2900 -550 2900 -460 {}
N 2700 -460 3100 -460 {}
N 2700 -410 2700 -460 {}
N 3100 -410 3100 -460 {}
N 2860 -580 2840 -580 {}
N 2660 -380 2640 -380 {}
N 3060 -380 3040 -380 {}
N 2900 -580 2900 -610 {}
N 2700 -380 2830 -380 {}
N 3100 -380 3200 -380 {}
N 2400 -550 2400 -410 {}
N 2400 -350 2400 170 {}
N 2400 230 2400 550 {}
N 2700 -350 2700 400 {}
N 2700 400 2400 400 {}
N 2360 580 2340 580 {}
N 3400 -550 3400 -410 {}
N 3400 -350 3400 170 {}
N 3400 230 3400 550 {}
N 3100 -350 3100 400 {}
N 3100 400 3400 400 {}
N 3360 -380 3340 -380 {}
N 3360 580 3340 580 {}
N 3400 -40 3460 -40 {}
N 2440 -580 2440 -500 {}
N 2440 -500 3360 -500 {}
N 3360 -500 3360 -580 {}
N 2400 0 2520 0 {}
N 2520 0 2520 -500 {}
N 2400 -610 2400 -700 {}
N 3400 -610 3400 -700 {}
N 2400 610 2400 700 {}
N 3400 610 3400 700 {}
N 2900 -610 2900 -700 {}
N 2400 -580 2400 -610 {}
N 2400 -380 2300 -380 {}
N 2400 200 2500 200 {}
N 2400 580 2400 610 {}
N 3400 -580 3400 -610 {}
N 3400 -380 3500 -380 {}
N 3400 200 3300 200 {}
N 3400 580 3400 610 {}
N 2150 -550 2150 550 {}
N 2150 200 2360 200 {}
N 2190 580 2280 580 {}
N 2280 580 2280 480 {}
N 2280 480 2400 480 {}
N 2150 -610 2150 -700 {}
N 2150 610 2150 700 {}
N 2110 -580 2090 -580 {}
N 2150 -580 2150 -610 {}
N 2150 580 2150 610 {}
N 2150 300 1950 300 {}
N 1950 300 1950 330 {}
N 1950 390 1950 420 {}
N 1950 480 1950 700 {}
N 1910 360 1390 360 {}
N 1950 360 2050 360 {}
N 3600 -550 3600 550 {}
N 3600 200 3440 200 {}
N 3400 480 3540 480 {}
N 3540 480 3540 580 {}
N 3540 580 3560 580 {}
N 3600 -610 3600 -700 {}
N 3600 610 3600 700 {}
N 3560 -580 3540 -580 {}
N 3600 -580 3600 -610 {}
N 3600 580 3600 610 {}
N 3600 300 3750 300 {}
N 3750 300 3750 330 {}
N 3750 390 3750 420 {}
N 3750 480 3750 700 {}
N 3710 360 3690 360 {}
N 3750 360 3850 360 {}
N 3750 -130 3750 -700 {}
N 3600 -100 3710 -100 {}
N 3750 -70 3750 -50 {}
N 3750 -100 3850 -100 {}
N 3180 310 3180 290 {}
N 3180 370 3180 400 {}
N 2600 460 2600 700 {}
N 3260 460 3260 700 {}
N 3900 -40 4350 -40 {}
N 3950 20 3950 700 {}
N 4050 70 4050 -40 {}
N 4350 70 4350 -40 {}
N 4050 130 4050 200 {}
N 4350 130 4350 200 {}
N 4550 -550 4550 200 {}
N 4050 200 4550 200 {}
N 4550 -610 4550 -700 {}
N 4010 100 3990 100 {}
N 4050 100 4150 100 {}
N 4310 100 4290 100 {}
N 4350 100 4450 100 {}
N 4510 -580 4490 -580 {}
N 4550 -580 4550 -610 {}
N 4850 -550 4850 -330 {}
N 4850 -270 4850 270 {}
N 4850 330 4850 550 {}
N 4650 0 4850 0 {}
N 4850 -610 4850 -700 {}
N 4850 610 4850 700 {}
N 5150 -610 5150 -700 {}
N 5150 610 5150 700 {}
N 5150 -550 5150 550 {}
N 4850 -440 5150 -440 {}
N 4810 -580 4790 -580 {}
N 4850 -580 4850 -610 {}
N 4810 -300 4790 -300 {}
N 4850 -300 4950 -300 {}
N 4810 300 4790 300 {}
N 4850 300 4950 300 {}
N 4810 580 4790 580 {}
N 4850 580 4850 610 {}
N 5110 -580 5090 -580 {}
N 5150 -580 5250 -580 {}
N 5110 580 5090 580 {}
N 5150 580 5150 610 {}
N 5550 -550 5550 220 {}
N 5590 -580 5590 -500 {}
N 5590 -500 5550 -500 {}
N 5550 280 5550 550 {}
N 5550 -450 5700 -450 {}
N 5700 -450 5700 -330 {}
N 5700 -270 5700 -250 {}
N 5550 -610 5550 -700 {}
N 5550 610 5550 700 {}
N 5510 250 5490 250 {}
N 5510 580 5490 580 {}
N 5660 -300 5640 -300 {}
N 5550 -580 5550 -610 {}
N 5550 250 5650 250 {}
N 5550 580 5550 610 {}
N 5700 -300 5800 -300 {}
N 5950 -550 5950 220 {}
N 5950 280 5950 550 {}
N 5950 420 6150 420 {}
N 6150 420 6150 550 {}
N 5950 -610 5950 -700 {}
N 5950 610 5950 700 {}
N 6150 610 6150 700 {}
N 5910 -580 5890 -580 {}
N 5950 -580 5950 -610 {}
N 5910 250 5890 250 {}
N 5950 250 6050 250 {}
N 5910 580 5890 580 {}
N 5950 580 5950 610 {}
N 6110 580 6090 580 {}
N 6150 580 6150 610 {}
N 5950 -300 6810 -300 {}
N 5950 150 6250 150 {}
N 6250 150 6250 300 {}
N 6250 300 6810 300 {}
N 6400 -30 6400 -300 {}
N 6700 -30 6700 -300 {}
N 6400 30 6400 100 {}
N 6700 30 6700 100 {}
N 6400 100 6850 100 {}
N 6850 -270 6850 270 {}
N 6850 -330 6850 -700 {}
N 6850 330 6850 700 {}
N 6360 0 6340 0 {}
N 6400 0 6480 0 {}
N 6660 0 6640 0 {}
N 6700 0 6780 0 {}
N 6850 -300 6850 -330 {}
N 6850 300 6850 330 {}
N 7110 -300 7090 -300 {}
N 7090 -300 7090 300 {}
N 7090 300 7110 300 {}
N 6850 0 7090 0 {}
N 7150 -270 7150 270 {}
N 7150 0 7310 0 {}
N 7150 -330 7150 -700 {}
N 7150 330 7150 700 {}
N 7150 -300 7150 -330 {}
N 7150 300 7150 330 {}
N 7510 -300 7490 -300 {}
N 7490 -300 7490 300 {}
N 7490 300 7510 300 {}
N 7490 0 7470 0 {}
N 7550 -270 7550 270 {}
N 7550 0 7610 0 {}
N 7550 -330 7550 -700 {}
N 7550 330 7550 700 {}
N 7550 -300 7550 -330 {}
N 7550 300 7550 330 {}
N -300 -500 0 -500 {}
N 0 -500 0 -550 {}
N 40 -580 40 -500 {}
N 40 -500 0 -500 {}
N 250 -550 250 550 {}
N 290 580 290 500 {}
N 290 500 250 500 {}
N 550 -550 550 550 {}
N 590 -580 590 -500 {}
N 590 -500 550 -500 {}
N 850 -550 850 550 {}
N 890 -580 890 -500 {}
N 890 -500 850 -500 {}
N 1050 -550 1050 -450 {}
N 1050 -450 850 -450 {}
N 1300 -550 1300 550 {}
N 1340 580 1340 500 {}
N 1340 500 1300 500 {}
N 1550 -550 1550 -30 {}
N 1590 0 1590 -60 {}
N 1590 -60 1550 -60 {}
N 1550 30 1550 550 {}
N 0 -610 0 -700 {}
N 250 -610 250 -700 {}
N 550 -610 550 -700 {}
N 850 -610 850 -700 {}
N 1050 -610 1050 -700 {}
N 1300 -610 1300 -700 {}
N 1550 -610 1550 -700 {}
N 250 610 250 700 {}
N 550 610 550 700 {}
N 850 610 850 700 {}
N 1300 610 1300 700 {}
N 1550 610 1550 700 {}
N 210 -580 190 -580 {}
N 510 580 490 580 {}
N 810 580 790 580 {}
N 1010 -580 990 -580 {}
N 1260 -580 1240 -580 {}
N 1510 -580 1490 -580 {}
N 1510 580 1490 580 {}
N 0 -580 0 -610 {}
N 250 -580 250 -610 {}
N 250 580 250 610 {}
N 550 -580 550 -610 {}
N 550 580 550 610 {}
N 850 -580 850 -610 {}
N 850 580 850 610 {}
N 1050 -580 1050 -610 {}
N 1300 -580 1300 -610 {}
N 1300 580 1300 610 {}
N 1550 -580 1550 -610 {}
N 1550 0 1420 0 {}
N 1550 580 1680 580 {}
N -300 -700 7700 -700 {}
N -300 700 7700 700 {}
N -300 800 -240 800 {}
N -300 840 -240 840 {}
N -300 880 -240 880 {}
N -300 920 -240 920 {}
N -300 960 -240 960 {}
N -300 1000 -240 1000 {}
N -300 1040 -240 1040 {}
N -300 1080 -240 1080 {}
N -300 1120 -240 1120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20 -580 0 1 {name=MB0 W=4 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -580 0 0 {name=MT W=20 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -380 0 0 {name=M1 W=80 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -380 0 0 {name=M2 W=80 L=2 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 230 -580 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 270 580 0 1 {name=MN0 W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 580 0 0 {name=M3a W=12 L=16 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 580 0 0 {name=M3b W=12 L=16 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 200 0 0 {name=M4a W=4 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3420 200 0 1 {name=M4b W=4 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2170 580 0 1 {name=MGA W=6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2130 -580 0 0 {name=MGM W=12 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3580 580 0 0 {name=MGB W=6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3580 -580 0 0 {name=MGL W=12 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 530 580 0 0 {name=MN1 W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 570 -580 0 1 {name=MPC W=0.42 L=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -580 0 1 {name=M7a W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -580 0 0 {name=M7b W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -380 0 1 {name=M8a W=24 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -380 0 0 {name=M8b W=24 L=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 830 580 0 0 {name=MN2 W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 870 -580 0 1 {name=MP6 W=0.42 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 340 0 0 {name=Cc model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4030 100 0 0 {name=TGn W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4330 100 2 1 {name=TGp W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4530 -580 0 0 {name=CL W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4830 -580 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4830 -300 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5930 -580 0 0 {name=M5r W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5930 250 0 0 {name=Msr W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5930 580 0 0 {name=Mtr W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5570 -580 0 1 {name=M5p W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5530 250 0 0 {name=Msp W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5530 580 0 0 {name=Mtp W=3.4 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7530 -300 0 0 {name=Ipp W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7530 300 0 0 {name=Ipn W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 -300 0 0 {name=MPS W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6380 0 0 0 {name=MZn W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6680 0 2 1 {name=MZp W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6830 -300 0 0 {name=I1p W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6830 300 0 0 {name=I1n W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7130 -300 0 0 {name=I2p W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7130 300 0 0 {name=I2n W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -580 0 0 {name=MKB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 580 0 1 {name=MKD W=0.42 L=2 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4830 580 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4830 300 0 0 {name=MK2 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 3950 -10 0 0 {name=Cwx value=5f m=1}
C {capa.sym} 2600 430 0 0 {name=Cwf1 value=10f m=1}
C {capa.sym} 3260 430 0 0 {name=Cwf2 value=10f m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 450 0 0 {name=Cza model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 450 0 0 {name=Czb model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1930 360 2 1 {name=MLa W=0.42 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3730 360 2 1 {name=MLb W=0.42 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5130 580 0 0 {name=MS W=3.4 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6130 580 0 0 {name=Mts W=3.4 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1030 -580 0 0 {name=MP6c W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3730 -100 0 0 {name=MXL W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1530 -580 0 0 {name=MCB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1570 0 0 1 {name=MCD W=4.2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1530 580 0 0 {name=MCR W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5130 -580 0 0 {name=MNC W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} -300 -700 0 1 {name=p0 lab=vdda}
C {iopin.sym} -300 700 0 1 {name=p1 lab=vssa}
C {ipin.sym} -300 800 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 840 0 0 {name=p3 lab=inn}
C {iopin.sym} 4650 0 0 1 {name=p4 lab=h}
C {ipin.sym} -300 -500 0 1 {name=p5 lab=ib}
C {iopin.sym} -300 1040 0 1 {name=p6 lab=trim_l}
C {iopin.sym} -300 1080 0 1 {name=p7 lab=trim_r}
C {ipin.sym} -300 880 0 0 {name=p8 lab=cal}
C {ipin.sym} -300 920 0 0 {name=p9 lab=calb}
C {ipin.sym} -300 960 0 0 {name=p10 lab=preset}
C {ipin.sym} -300 1000 0 0 {name=p11 lab=trk}
C {iopin.sym} 7310 0 0 0 {name=p12 lab=sense}
C {iopin.sym} -300 1120 0 1 {name=p13 lab=x}
C {lab_wire.sym} 3000 -460 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2840 -580 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2640 -380 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3040 -380 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2830 -380 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3200 -380 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 2400 -480 0 1 {name=l7 sig_type=std_logic lab=m7a}
C {lab_wire.sym} 2400 -100 0 1 {name=l8 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2550 400 0 0 {name=l9 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} 2440 -380 0 1 {name=l10 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2340 580 0 0 {name=l11 sig_type=std_logic lab=nref}
C {lab_wire.sym} 3400 -480 0 1 {name=l12 sig_type=std_logic lab=m7b}
C {lab_wire.sym} 3350 400 0 0 {name=l13 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} 3340 -380 0 0 {name=l14 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 3340 580 0 0 {name=l15 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3460 -40 0 1 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 2300 -380 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2500 200 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3500 -380 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3300 200 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 2150 -100 0 1 {name=l21 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2090 -580 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_wire.sym} 1950 405 0 1 {name=l23 sig_type=std_logic lab=za}
C {lab_pin.sym} 1390 360 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2050 360 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 3600 -300 0 1 {name=l26 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3540 -580 0 0 {name=l27 sig_type=std_logic lab=ib}
C {lab_wire.sym} 3750 405 0 1 {name=l28 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3690 360 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3850 360 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3750 -50 3 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 3850 -100 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3180 290 1 0 {name=l33 sig_type=std_logic lab=h}
C {lab_pin.sym} 3900 -40 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_wire.sym} 4200 200 0 0 {name=l35 sig_type=std_logic lab=g5}
C {lab_pin.sym} 3990 100 0 0 {name=l36 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4150 100 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4290 100 0 0 {name=l38 sig_type=std_logic lab=cal}
C {lab_pin.sym} 4450 100 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4490 -580 0 0 {name=l40 sig_type=std_logic lab=calb}
C {lab_wire.sym} 4850 -480 0 1 {name=l41 sig_type=std_logic lab=n56}
C {lab_wire.sym} 4850 440 0 1 {name=l42 sig_type=std_logic lab=ks}
C {lab_pin.sym} 4790 -580 0 0 {name=l43 sig_type=std_logic lab=g5}
C {lab_pin.sym} 4790 -300 0 0 {name=l44 sig_type=std_logic lab=p6}
C {lab_pin.sym} 4950 -300 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4790 300 0 0 {name=l46 sig_type=std_logic lab=trk}
C {lab_pin.sym} 4950 300 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4790 580 0 0 {name=l48 sig_type=std_logic lab=kb}
C {lab_pin.sym} 5090 -580 0 0 {name=l49 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5250 -580 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5090 580 0 0 {name=l51 sig_type=std_logic lab=nref}
C {lab_wire.sym} 5550 -100 0 1 {name=l52 sig_type=std_logic lab=vtrip}
C {lab_wire.sym} 5550 420 0 1 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5700 -250 3 0 {name=l54 sig_type=std_logic lab=x}
C {lab_pin.sym} 5490 250 0 0 {name=l55 sig_type=std_logic lab=cal}
C {lab_pin.sym} 5490 580 0 0 {name=l56 sig_type=std_logic lab=nref}
C {lab_pin.sym} 5640 -300 0 0 {name=l57 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5650 250 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5800 -300 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 5950 -420 0 1 {name=l60 sig_type=std_logic lab=sn}
C {lab_wire.sym} 6050 420 0 0 {name=l61 sig_type=std_logic lab=sr}
C {lab_pin.sym} 5890 -580 0 0 {name=l62 sig_type=std_logic lab=x}
C {lab_pin.sym} 5890 250 0 0 {name=l63 sig_type=std_logic lab=cal}
C {lab_pin.sym} 6050 250 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5890 580 0 0 {name=l65 sig_type=std_logic lab=kb}
C {lab_pin.sym} 6090 580 0 0 {name=l66 sig_type=std_logic lab=nref}
C {lab_wire.sym} 6850 -100 0 1 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 6340 0 0 0 {name=l68 sig_type=std_logic lab=preset}
C {lab_pin.sym} 6480 0 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6640 0 0 0 {name=l70 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 6780 0 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 7470 0 0 0 {name=l72 sig_type=std_logic lab=preset}
C {lab_pin.sym} 7610 0 0 1 {name=l73 sig_type=std_logic lab=presetb}
C {lab_wire.sym} 250 0 0 1 {name=l74 sig_type=std_logic lab=nref}
C {lab_wire.sym} 550 0 0 1 {name=l75 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 850 0 0 1 {name=l76 sig_type=std_logic lab=p6}
C {lab_wire.sym} 1300 0 0 1 {name=l77 sig_type=std_logic lab=kb}
C {lab_wire.sym} 1550 -300 0 1 {name=l78 sig_type=std_logic lab=vc}
C {lab_wire.sym} 1550 300 0 1 {name=l79 sig_type=std_logic lab=ca}
C {lab_pin.sym} 190 -580 0 0 {name=l80 sig_type=std_logic lab=ib}
C {lab_pin.sym} 490 580 0 0 {name=l81 sig_type=std_logic lab=nref}
C {lab_pin.sym} 790 580 0 0 {name=l82 sig_type=std_logic lab=nref}
C {lab_pin.sym} 990 -580 0 0 {name=l83 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1240 -580 0 0 {name=l84 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1490 -580 0 0 {name=l85 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1490 580 0 0 {name=l86 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1420 0 0 0 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 580 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -240 800 0 1 {name=l89 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 840 0 1 {name=l90 sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 880 0 1 {name=l91 sig_type=std_logic lab=cal}
C {lab_pin.sym} -240 920 0 1 {name=l92 sig_type=std_logic lab=calb}
C {lab_pin.sym} -240 960 0 1 {name=l93 sig_type=std_logic lab=preset}
C {lab_pin.sym} -240 1000 0 1 {name=l94 sig_type=std_logic lab=trk}
C {lab_pin.sym} -240 1040 0 1 {name=l95 sig_type=std_logic lab=trim_l}
C {lab_pin.sym} -240 1080 0 1 {name=l96 sig_type=std_logic lab=trim_r}
C {lab_pin.sym} -240 1120 0 1 {name=l97 sig_type=std_logic lab=x}
