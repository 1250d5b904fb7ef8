v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist bump_ota"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -60 -10 60 200 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7 -77.5 12 {name=vdd dir=inout}
T {vdd} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27 -77.5 32 {name=vss dir=inout}
T {vss} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47 -77.5 52 {name=inp dir=inout}
T {inp} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67 -77.5 72 {name=inn dir=inout}
T {inn} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87 -77.5 92 {name=out dir=inout}
T {out} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107 -77.5 112 {name=tail dir=inout}
T {tail} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127 -77.5 132 {name=ib dir=inout}
T {ib} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147 -77.5 152 {name=settle_p dir=inout}
T {settle_p} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167 -77.5 172 {name=settle_n dir=inout}
T {settle_n} -55 164 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {bump_ota} -60 205 0 0 0.2 0.2 {}
