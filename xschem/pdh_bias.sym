v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdda dir=inout}
L 4 -80 -70 -60 -70 {}
T {vdda} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vssa dir=inout}
L 4 -80 -50 -60 -50 {}
T {vssa} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ibias dir=in}
L 4 -80 -30 -60 -30 {}
T {ibias} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ib_op dir=inout}
L 4 -80 -10 -60 -10 {}
T {ib_op} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ib_dac dir=inout}
L 4 -80 10 -60 10 {}
T {ib_dac} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ib_buf dir=inout}
L 4 -80 30 -60 30 {}
T {ib_buf} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib_cmp dir=inout}
L 4 -80 50 -60 50 {}
T {ib_cmp} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ib_vrst dir=inout}
L 4 -80 70 -60 70 {}
T {ib_vrst} -55 64 0 0 0.15 0.15 {}
B 4 -60 -90 60 90 {}
T {@symname} -55 -108 0 0 0.2 0.2 {}
T {@name} -55 94 0 0 0.2 0.2 {}
