v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist bias"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -60 -10 60 500 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7 -77.5 12 {name=vdd dir=inout}
T {vdd} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27 -77.5 32 {name=vss dir=inout}
T {vss} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47 -77.5 52 {name=iref dir=inout}
T {iref} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67 -77.5 72 {name=code0 dir=inout}
T {code0} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87 -77.5 92 {name=code1 dir=inout}
T {code1} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107 -77.5 112 {name=code2 dir=inout}
T {code2} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127 -77.5 132 {name=test_en dir=inout}
T {test_en} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147 -77.5 152 {name=vcm dir=inout}
T {vcm} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167 -77.5 172 {name=inj dir=inout}
T {inj} -55 164 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187 -77.5 192 {name=tailp dir=inout}
T {tailp} -55 184 0 0 0.15 0.15 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207 -77.5 212 {name=ibp dir=inout}
T {ibp} -55 204 0 0 0.15 0.15 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227 -77.5 232 {name=tail1 dir=inout}
T {tail1} -55 224 0 0 0.15 0.15 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247 -77.5 252 {name=tail2 dir=inout}
T {tail2} -55 244 0 0 0.15 0.15 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267 -77.5 272 {name=tail3 dir=inout}
T {tail3} -55 264 0 0 0.15 0.15 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287 -77.5 292 {name=ib1 dir=inout}
T {ib1} -55 284 0 0 0.15 0.15 {}
L 4 -80 310 -60 310 {}
B 5 -82.5 307 -77.5 312 {name=ib2 dir=inout}
T {ib2} -55 304 0 0 0.15 0.15 {}
L 4 -80 330 -60 330 {}
B 5 -82.5 327 -77.5 332 {name=ib3 dir=inout}
T {ib3} -55 324 0 0 0.15 0.15 {}
L 4 -80 350 -60 350 {}
B 5 -82.5 347 -77.5 352 {name=isf dir=inout}
T {isf} -55 344 0 0 0.15 0.15 {}
L 4 -80 370 -60 370 {}
B 5 -82.5 367 -77.5 372 {name=vcmf dir=inout}
T {vcmf} -55 364 0 0 0.15 0.15 {}
L 4 -80 390 -60 390 {}
B 5 -82.5 387 -77.5 392 {name=rst_n dir=inout}
T {rst_n} -55 384 0 0 0.15 0.15 {}
L 4 -80 410 -60 410 {}
B 5 -82.5 407 -77.5 412 {name=settle_p dir=inout}
T {settle_p} -55 404 0 0 0.15 0.15 {}
L 4 -80 430 -60 430 {}
B 5 -82.5 427 -77.5 432 {name=settle_n dir=inout}
T {settle_n} -55 424 0 0 0.15 0.15 {}
L 4 -80 450 -60 450 {}
B 5 -82.5 447 -77.5 452 {name=settle_in_p dir=inout}
T {settle_in_p} -55 444 0 0 0.15 0.15 {}
L 4 -80 470 -60 470 {}
B 5 -82.5 467 -77.5 472 {name=settle_in_n dir=inout}
T {settle_in_n} -55 464 0 0 0.15 0.15 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {bias} -60 505 0 0 0.2 0.2 {}
