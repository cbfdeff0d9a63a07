v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdda dir=inout}
L 4 -80 -60 -60 -60 {}
T {vdda} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vssa dir=inout}
L 4 -80 -40 -60 -40 {}
T {vssa} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
L 4 -80 -20 -60 -20 {}
T {a} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=out}
L 4 -80 0 -60 0 {}
T {b} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbl dir=in}
L 4 -80 20 -60 20 {}
T {vbl} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sel dir=in}
L 4 -80 40 -60 40 {}
T {sel} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=selb dir=in}
L 4 -80 60 -60 60 {}
T {selb} -55 54 0 0 0.15 0.15 {}
B 4 -60 -80 60 80 {}
T {@symname} -55 -98 0 0 0.2 0.2 {}
T {@name} -55 84 0 0 0.2 0.2 {}
