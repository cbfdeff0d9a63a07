v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdda dir=inout}
L 4 -80 -40 -60 -40 {}
T {vdda} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vssa dir=inout}
L 4 -80 -20 -60 -20 {}
T {vssa} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbl dir=in}
L 4 -80 0 -60 0 {}
T {vbl} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=inout}
L 4 -80 20 -60 20 {}
T {ib} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vrst dir=out}
L 4 -80 40 -60 40 {}
T {vrst} -55 34 0 0 0.15 0.15 {}
B 4 -60 -60 60 60 {}
T {@symname} -55 -78 0 0 0.2 0.2 {}
T {@name} -55 64 0 0 0.2 0.2 {}
