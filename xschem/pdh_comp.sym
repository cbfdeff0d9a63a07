v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdda dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdda} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vssa dir=inout}
L 4 -80 -30 -60 -30 {}
T {vssa} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inp dir=in}
L 4 -80 -10 -60 -10 {}
T {inp} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inn dir=in}
L 4 -80 10 -60 10 {}
T {inn} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=out dir=out}
L 4 -80 30 -60 30 {}
T {out} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=inout}
L 4 -80 50 -60 50 {}
T {ib} -55 44 0 0 0.15 0.15 {}
B 4 -60 -70 60 70 {}
T {@symname} -55 -88 0 0 0.2 0.2 {}
T {@name} -55 74 0 0 0.2 0.2 {}
