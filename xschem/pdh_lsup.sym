v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdda dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vddd dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=vss dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=in dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=out dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=outb dir=out}
L 4 -60 -30 -40 -30 {}
T {vdda} -37 -35 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {vddd} -37 -15 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {vss} -37 5 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
T {in} -37 25 0 0 0.15 0.15 {}
L 4 60 -30 40 -30 {}
T {out} 37 -35 0 1 0.15 0.15 {}
L 4 60 -10 40 -10 {}
T {outb} 37 -15 0 1 0.15 0.15 {}
B 4 -40 -50 40 50 {}
T {@symname} -35 -65 0 0 0.2 0.2 {}
T {@name} -35 52 0 0 0.2 0.2 {}
