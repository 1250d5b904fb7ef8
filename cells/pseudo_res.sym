v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist pseudo_res"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 4 -7.5 -20 7.5 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -10 0 0 0.2 0.2 {}
T {a} 4 -32 0 0 0.15 0.15 {}
T {b (wells)} 4 20 0 0 0.15 0.15 {}
