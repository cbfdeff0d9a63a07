v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=h dir=inout}
L 4 -80 -30 -60 -30 {}
T {h} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vrst dir=inout}
L 4 -80 -10 -60 -10 {}
T {vrst} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=rst dir=in}
L 4 -80 10 -60 10 {}
T {rst} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vssa dir=inout}
L 4 -80 30 -60 30 {}
T {vssa} -55 24 0 0 0.15 0.15 {}
B 4 -60 -50 60 50 {}
T {@symname} -55 -68 0 0 0.2 0.2 {}
T {@name} -55 54 0 0 0.2 0.2 {}
