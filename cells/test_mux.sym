v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist test_mux"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 4 -40 -100 40 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=pre dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=out dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=lp dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vcm dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=sel0 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=sel1 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=sel2 dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=sel3 dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=test_en dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=mux dir=inout}
T {vdd} 4 -122 0 0 0.15 0.15 {}
T {vss} 4 110 0 0 0.15 0.15 {}
L 4 -60 -80 -40 -80 {}
T {pre} -36 -86 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
T {out} -36 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
T {lp} -36 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {vcm} -36 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {sel0} -36 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {sel1} -36 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {sel2} -36 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {sel3} -36 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
T {test_en} -36 74 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {mux} 36 -6 0 1 0.15 0.15 {}
T {@name} -38 -116 0 0 0.2 0.2 {}
T {test_mux} -38 102 0 0 0.2 0.2 {}
