v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sf_buffer"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=mux dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=atest dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=isf dir=inout}
T {vdd} 4 -62 0 0 0.15 0.15 {}
T {vss} 4 50 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {mux} -36 -26 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {atest} 36 -6 0 1 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {isf (sink)} -36 14 0 0 0.15 0.15 {}
T {@name} -38 -56 0 0 0.2 0.2 {}
