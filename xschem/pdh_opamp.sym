v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 260 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 4 -80 0 -60 0 {}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vssa dir=inout}
L 4 -80 20 -60 20 {}
T {vssa} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=h dir=inout}
L 4 -80 80 -60 80 {}
T {h} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ib dir=in}
L 4 -80 100 -60 100 {}
T {ib} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim_l dir=inout}
L 4 -80 120 -60 120 {}
T {trim_l} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim_r dir=inout}
L 4 -80 140 -60 140 {}
T {trim_r} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=cal dir=in}
L 4 -80 160 -60 160 {}
T {cal} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=calb dir=in}
L 4 -80 180 -60 180 {}
T {calb} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=preset dir=in}
L 4 -80 200 -60 200 {}
T {preset} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=trk dir=in}
L 4 -80 220 -60 220 {}
T {trk} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=sense dir=inout}
L 4 -80 240 -60 240 {}
T {sense} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=x dir=inout}
L 4 -80 260 -60 260 {}
T {x} -55 254 0 0 0.15 0.15 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 285 0 0 0.2 0.2 {}
