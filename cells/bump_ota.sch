v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=inp}
C {iopin.sym} 0 120 0 0 {name=p4 lab=inn}
C {iopin.sym} 0 160 0 0 {name=p5 lab=out}
C {iopin.sym} 0 200 0 0 {name=p6 lab=tail}
C {iopin.sym} 0 240 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 380 0 0 {name=C1 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 350 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 300 410 0 1 {name=l2 lab=g1}
T {series unit, attenuator of about 8} 370 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 380 0 0 {name=C2 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 720 410 0 1 {name=l4 lab=g1}
T {series unit} 790 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 380 0 0 {name=C3 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 350 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 1140 410 0 1 {name=l6 lab=g2}
T {series unit, matched to C1 C2} 1210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 380 0 0 {name=C4 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 350 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 1560 410 0 1 {name=l8 lab=g2}
T {series unit} 1630 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C5 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 300 630 0 1 {name=l10 lab=vss}
T {shunt unit} 370 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C6 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l11 lab=g1}
C {lab_pin.sym} 720 630 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 600 0 0 {name=C7 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l13 lab=g1}
C {lab_pin.sym} 1140 630 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=C8 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l15 lab=g1}
C {lab_pin.sym} 1560 630 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 820 0 0 {name=C9 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l17 lab=g1}
C {lab_pin.sym} 300 850 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 820 0 0 {name=C10 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 790 0 1 {name=l19 lab=g1}
C {lab_pin.sym} 720 850 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 820 0 0 {name=C11 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 790 0 1 {name=l21 lab=g1}
C {lab_pin.sym} 1140 850 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 820 0 0 {name=C12 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 790 0 1 {name=l23 lab=g1}
C {lab_pin.sym} 1560 850 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1040 0 0 {name=C13 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=l25 lab=g1}
C {lab_pin.sym} 300 1070 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1040 0 0 {name=C14 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l27 lab=g1}
C {lab_pin.sym} 720 1070 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1040 0 0 {name=C15 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=l29 lab=g1}
C {lab_pin.sym} 1140 1070 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1040 0 0 {name=C16 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l31 lab=g1}
C {lab_pin.sym} 1560 1070 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1260 0 0 {name=C17 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1230 0 1 {name=l33 lab=g2}
C {lab_pin.sym} 300 1290 0 1 {name=l34 lab=vss}
T {shunt unit} 370 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1260 0 0 {name=C18 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=l35 lab=g2}
C {lab_pin.sym} 720 1290 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1260 0 0 {name=C19 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 1 {name=l37 lab=g2}
C {lab_pin.sym} 1140 1290 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1260 0 0 {name=C20 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1230 0 1 {name=l39 lab=g2}
C {lab_pin.sym} 1560 1290 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1480 0 0 {name=C21 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1450 0 1 {name=l41 lab=g2}
C {lab_pin.sym} 300 1510 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1480 0 0 {name=C22 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1450 0 1 {name=l43 lab=g2}
C {lab_pin.sym} 720 1510 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1480 0 0 {name=C23 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1450 0 1 {name=l45 lab=g2}
C {lab_pin.sym} 1140 1510 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1480 0 0 {name=C24 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1450 0 1 {name=l47 lab=g2}
C {lab_pin.sym} 1560 1510 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=C25 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 1 {name=l49 lab=g2}
C {lab_pin.sym} 300 1730 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1700 0 0 {name=C26 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l51 lab=g2}
C {lab_pin.sym} 720 1730 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1700 0 0 {name=C27 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1670 0 1 {name=l53 lab=g2}
C {lab_pin.sym} 1140 1730 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1700 0 0 {name=C28 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1670 0 1 {name=l55 lab=g2}
C {lab_pin.sym} 1560 1730 0 1 {name=l56 lab=vss}
T {floating gate dc from its own input: one back-to-back pair, each gate on its own drain, source and well shared in the middle} 2000 320 0 0 0.2 0.2 {}
T {well diodes: leakage of each shared well to the substrate, an estimate for a 1.3 x 3.5 um well} 2000 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=MR1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 410 0 1 {name=l201 lab=w1}
C {lab_pin.sym} 1980 440 0 0 {name=l202 lab=g1}
C {lab_pin.sym} 2020 440 0 1 {name=l203 lab=w1}
C {lab_pin.sym} 2020 470 0 1 {name=l204 lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 2420 440 0 0 {name=MR2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 410 0 1 {name=l205 lab=w1}
C {lab_pin.sym} 2400 440 0 0 {name=l206 lab=inp}
C {lab_pin.sym} 2440 440 0 1 {name=l207 lab=w1}
C {lab_pin.sym} 2440 470 0 1 {name=l208 lab=inp}
C {sky130_fd_pr/diode.sym} 2840 440 0 0 {name=DR1 model=model__parasitic__diode_pd2nw area=4.6 perim=9.6 spiceprefix=X}
C {lab_pin.sym} 2840 410 0 1 {name=l209 lab=w1}
C {lab_pin.sym} 2840 470 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 660 0 0 {name=MR3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l211 lab=w2}
C {lab_pin.sym} 1980 660 0 0 {name=l212 lab=g2}
C {lab_pin.sym} 2020 660 0 1 {name=l213 lab=w2}
C {lab_pin.sym} 2020 690 0 1 {name=l214 lab=g2}
C {sky130_fd_pr/pfet_01v8.sym} 2420 660 0 0 {name=MR4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 630 0 1 {name=l215 lab=w2}
C {lab_pin.sym} 2400 660 0 0 {name=l216 lab=inn}
C {lab_pin.sym} 2440 660 0 1 {name=l217 lab=w2}
C {lab_pin.sym} 2440 690 0 1 {name=l218 lab=inn}
C {sky130_fd_pr/diode.sym} 2840 660 0 0 {name=DR2 model=model__parasitic__diode_pd2nw area=4.6 perim=9.6 spiceprefix=X}
C {lab_pin.sym} 2840 630 0 1 {name=l219 lab=w2}
C {lab_pin.sym} 2840 690 0 1 {name=l220 lab=vss}
T {floating gate dc from its own input} 790 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1920 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1950 0 1 {name=l61 lab=f1}
C {lab_pin.sym} 1120 1920 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 1160 1890 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1160 1920 0 1 {name=l64 lab=tail}
T {input pair, weak inversion; well on tail} 1210 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1920 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l65 lab=f2}
C {lab_pin.sym} 1540 1920 0 0 {name=l66 lab=g2}
C {lab_pin.sym} 1580 1890 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1580 1920 0 1 {name=l68 lab=tail}
T {input pair} 1630 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2140 0 0 {name=M3 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l69 lab=m}
C {lab_pin.sym} 280 2140 0 0 {name=l70 lab=g1}
C {lab_pin.sym} 320 2110 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 320 2140 0 1 {name=l72 lab=tail}
T {bump leg, twice the pair w/l: cubic term cancels} 370 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2140 0 0 {name=M4 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 700 2140 0 0 {name=l74 lab=g2}
C {lab_pin.sym} 740 2110 0 1 {name=l75 lab=m}
C {lab_pin.sym} 740 2140 0 1 {name=l76 lab=tail}
T {bump leg} 790 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2140 0 0 {name=M5 W=3 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2110 0 1 {name=l77 lab=f1}
C {lab_pin.sym} 1120 2140 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 1160 2170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1160 2140 0 1 {name=l80 lab=vss}
T {sink, 1.5 x ib} 1210 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2140 0 0 {name=M6 W=3 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2110 0 1 {name=l81 lab=f2}
C {lab_pin.sym} 1540 2140 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1580 2170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1580 2140 0 1 {name=l84 lab=vss}
T {sink, 1.5 x ib} 1630 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2330 0 1 {name=l85 lab=a1}
C {lab_pin.sym} 280 2360 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 320 2390 0 1 {name=l87 lab=f1}
C {lab_pin.sym} 320 2360 0 1 {name=l88 lab=vss}
T {folding cascode} 370 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2360 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2330 0 1 {name=l89 lab=out}
C {lab_pin.sym} 700 2360 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 740 2390 0 1 {name=l91 lab=f2}
C {lab_pin.sym} 740 2360 0 1 {name=l92 lab=vss}
T {folding cascode} 790 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2360 0 0 {name=M9 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2390 0 1 {name=l93 lab=t1}
C {lab_pin.sym} 1120 2360 0 0 {name=l94 lab=a1}
C {lab_pin.sym} 1160 2330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1160 2360 0 1 {name=l96 lab=vdd}
T {top mirror} 1210 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2360 0 0 {name=M10 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2390 0 1 {name=l97 lab=t2}
C {lab_pin.sym} 1540 2360 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 1580 2330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1580 2360 0 1 {name=l100 lab=vdd}
T {top mirror} 1630 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2580 0 0 {name=M11 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l101 lab=a1}
C {lab_pin.sym} 280 2580 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 320 2550 0 1 {name=l103 lab=t1}
C {lab_pin.sym} 320 2580 0 1 {name=l104 lab=vdd}
T {top cascode} 370 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2580 0 0 {name=M12 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l105 lab=out}
C {lab_pin.sym} 700 2580 0 0 {name=l106 lab=vcp}
C {lab_pin.sym} 740 2550 0 1 {name=l107 lab=t2}
C {lab_pin.sym} 740 2580 0 1 {name=l108 lab=vdd}
T {top cascode} 790 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2580 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2550 0 1 {name=l109 lab=ib}
C {lab_pin.sym} 1120 2580 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 1160 2610 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1160 2580 0 1 {name=l112 lab=vss}
T {reference diode for ib, half the tail} 1210 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2580 0 0 {name=MB2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2550 0 1 {name=l113 lab=vcp}
C {lab_pin.sym} 1540 2580 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1580 2610 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1580 2580 0 1 {name=l116 lab=vss}
T {copy of ib for the pfet cascode bias} 1630 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2800 0 0 {name=MB3 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l117 lab=vcp}
C {lab_pin.sym} 280 2800 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 320 2770 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 320 2800 0 1 {name=l120 lab=vdd}
T {long diode sets vcp} 370 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2800 0 0 {name=MB4 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l121 lab=vcn}
C {lab_pin.sym} 700 2800 0 0 {name=l122 lab=vcp}
C {lab_pin.sym} 740 2770 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 740 2800 0 1 {name=l124 lab=vdd}
T {copy of MB3} 790 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2800 0 0 {name=MB5 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2770 0 1 {name=l125 lab=vcn}
C {lab_pin.sym} 1120 2800 0 0 {name=l126 lab=vcn}
C {lab_pin.sym} 1160 2830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1160 2800 0 1 {name=l128 lab=vss}
T {long diode sets vcn} 1210 2750 0 0 0.2 0.2 {}
