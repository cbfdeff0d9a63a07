* two nets beside a hold node, written as Magic writes them, with one pair split over two lines
.subckt small vdd vss h x g
X0 x g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 h vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 h x 2.5e-16
C1 g h 1.2f
C2 h vss 4.0e-13
C3 x g 3e-15
C4 x h
+ 0.25fF
C5 vdd g 1.5e-15
.ends small
