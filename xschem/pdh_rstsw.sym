v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=h dir=inout}
L 4 -80 0 -60 0 {}
T {h} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vrst dir=inout}
L 4 -80 20 -60 20 {}
T {vrst} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rst dir=in}
L 4 -80 40 -60 40 {}
T {rst} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=wk dir=in}
L 4 -80 60 -60 60 {}
T {wk} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vssa dir=inout}
L 4 -80 80 -60 80 {}
T {vssa} -55 74 0 0 0.15 0.15 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 105 0 0 0.2 0.2 {}
