v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vddd dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vss dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=in dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=out}
L 4 -60 -20 -40 -20 {}
T {vddd} -37 -25 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {vss} -37 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {in} -37 15 0 0 0.15 0.15 {}
L 4 60 -20 40 -20 {}
T {out} 37 -25 0 1 0.15 0.15 {}
B 4 -40 -40 40 40 {}
T {@symname} -35 -55 0 0 0.2 0.2 {}
T {@name} -35 42 0 0 0.2 0.2 {}
