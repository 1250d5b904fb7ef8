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
C {iopin.sym} 0 280 0 0 {name=p8 lab=settle_p}
C {iopin.sym} 0 320 0 0 {name=p9 lab=settle_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 380 0 0 {name=C1 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 350 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 300 410 0 1 {name=l2 lab=g1}
T {series unit, attenuator of about 7 with eight shunt units} 370 330 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 2140 0 0 {name=M3 W=96 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l69 lab=m}
C {lab_pin.sym} 280 2140 0 0 {name=l70 lab=g1}
C {lab_pin.sym} 320 2110 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 320 2140 0 1 {name=l72 lab=tail}
T {bump leg, twice the pair w/l: cubic term cancels} 370 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2140 0 0 {name=M4 W=96 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 700 2140 0 0 {name=l74 lab=g2}
C {lab_pin.sym} 740 2110 0 1 {name=l75 lab=m}
C {lab_pin.sym} 740 2140 0 1 {name=l76 lab=tail}
T {bump leg} 790 2090 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 3100 0 0 {name=M5A1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l109 lab=f1}
C {lab_pin.sym} 280 3100 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 320 3130 0 1 {name=l111 lab=m5a_1}
C {lab_pin.sym} 320 3100 0 1 {name=l112 lab=vss}
T {sink, three strings of the ib unit, 1.5 x ib in strong inversion} 370 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3100 0 0 {name=M5A2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3070 0 1 {name=l113 lab=m5a_1}
C {lab_pin.sym} 700 3100 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 740 3130 0 1 {name=l115 lab=m5a_2}
C {lab_pin.sym} 740 3100 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3100 0 0 {name=M5A3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3070 0 1 {name=l117 lab=m5a_2}
C {lab_pin.sym} 1120 3100 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1160 3130 0 1 {name=l119 lab=m5a_3}
C {lab_pin.sym} 1160 3100 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3100 0 0 {name=M5A4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3070 0 1 {name=l121 lab=m5a_3}
C {lab_pin.sym} 1540 3100 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 1580 3130 0 1 {name=l123 lab=m5a_4}
C {lab_pin.sym} 1580 3100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3320 0 0 {name=M5A5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3290 0 1 {name=l125 lab=m5a_4}
C {lab_pin.sym} 280 3320 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 320 3350 0 1 {name=l127 lab=m5a_5}
C {lab_pin.sym} 320 3320 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3320 0 0 {name=M5A6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3290 0 1 {name=l129 lab=m5a_5}
C {lab_pin.sym} 700 3320 0 0 {name=l130 lab=ib}
C {lab_pin.sym} 740 3350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 740 3320 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3320 0 0 {name=M5B1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3290 0 1 {name=l133 lab=f1}
C {lab_pin.sym} 1120 3320 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 1160 3350 0 1 {name=l135 lab=m5b_1}
C {lab_pin.sym} 1160 3320 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3320 0 0 {name=M5B2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3290 0 1 {name=l137 lab=m5b_1}
C {lab_pin.sym} 1540 3320 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 1580 3350 0 1 {name=l139 lab=m5b_2}
C {lab_pin.sym} 1580 3320 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3540 0 0 {name=M5B3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3510 0 1 {name=l141 lab=m5b_2}
C {lab_pin.sym} 280 3540 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 320 3570 0 1 {name=l143 lab=m5b_3}
C {lab_pin.sym} 320 3540 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3540 0 0 {name=M5B4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3510 0 1 {name=l145 lab=m5b_3}
C {lab_pin.sym} 700 3540 0 0 {name=l146 lab=ib}
C {lab_pin.sym} 740 3570 0 1 {name=l147 lab=m5b_4}
C {lab_pin.sym} 740 3540 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3540 0 0 {name=M5B5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3510 0 1 {name=l149 lab=m5b_4}
C {lab_pin.sym} 1120 3540 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 1160 3570 0 1 {name=l151 lab=m5b_5}
C {lab_pin.sym} 1160 3540 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3540 0 0 {name=M5B6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3510 0 1 {name=l153 lab=m5b_5}
C {lab_pin.sym} 1540 3540 0 0 {name=l154 lab=ib}
C {lab_pin.sym} 1580 3570 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 3540 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3760 0 0 {name=M5C1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3730 0 1 {name=l157 lab=f1}
C {lab_pin.sym} 280 3760 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 320 3790 0 1 {name=l159 lab=m5c_1}
C {lab_pin.sym} 320 3760 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3760 0 0 {name=M5C2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3730 0 1 {name=l161 lab=m5c_1}
C {lab_pin.sym} 700 3760 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 740 3790 0 1 {name=l163 lab=m5c_2}
C {lab_pin.sym} 740 3760 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3760 0 0 {name=M5C3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3730 0 1 {name=l165 lab=m5c_2}
C {lab_pin.sym} 1120 3760 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 1160 3790 0 1 {name=l167 lab=m5c_3}
C {lab_pin.sym} 1160 3760 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3760 0 0 {name=M5C4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3730 0 1 {name=l169 lab=m5c_3}
C {lab_pin.sym} 1540 3760 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 1580 3790 0 1 {name=l171 lab=m5c_4}
C {lab_pin.sym} 1580 3760 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3980 0 0 {name=M5C5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3950 0 1 {name=l173 lab=m5c_4}
C {lab_pin.sym} 280 3980 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 320 4010 0 1 {name=l175 lab=m5c_5}
C {lab_pin.sym} 320 3980 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3980 0 0 {name=M5C6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3950 0 1 {name=l177 lab=m5c_5}
C {lab_pin.sym} 700 3980 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 740 4010 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 740 3980 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3980 0 0 {name=M6A1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3950 0 1 {name=l181 lab=f2}
C {lab_pin.sym} 1120 3980 0 0 {name=l182 lab=ib}
C {lab_pin.sym} 1160 4010 0 1 {name=l183 lab=m6a_1}
C {lab_pin.sym} 1160 3980 0 1 {name=l184 lab=vss}
T {sink} 1210 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3980 0 0 {name=M6A2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3950 0 1 {name=l185 lab=m6a_1}
C {lab_pin.sym} 1540 3980 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 1580 4010 0 1 {name=l187 lab=m6a_2}
C {lab_pin.sym} 1580 3980 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4200 0 0 {name=M6A3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4170 0 1 {name=l189 lab=m6a_2}
C {lab_pin.sym} 280 4200 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 320 4230 0 1 {name=l191 lab=m6a_3}
C {lab_pin.sym} 320 4200 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4200 0 0 {name=M6A4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4170 0 1 {name=l193 lab=m6a_3}
C {lab_pin.sym} 700 4200 0 0 {name=l194 lab=ib}
C {lab_pin.sym} 740 4230 0 1 {name=l195 lab=m6a_4}
C {lab_pin.sym} 740 4200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4200 0 0 {name=M6A5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4170 0 1 {name=l197 lab=m6a_4}
C {lab_pin.sym} 1120 4200 0 0 {name=l198 lab=ib}
C {lab_pin.sym} 1160 4230 0 1 {name=l199 lab=m6a_5}
C {lab_pin.sym} 1160 4200 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4200 0 0 {name=M6A6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4170 0 1 {name=l201 lab=m6a_5}
C {lab_pin.sym} 1540 4200 0 0 {name=l202 lab=ib}
C {lab_pin.sym} 1580 4230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1580 4200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4420 0 0 {name=M6B1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4390 0 1 {name=l205 lab=f2}
C {lab_pin.sym} 280 4420 0 0 {name=l206 lab=ib}
C {lab_pin.sym} 320 4450 0 1 {name=l207 lab=m6b_1}
C {lab_pin.sym} 320 4420 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4420 0 0 {name=M6B2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4390 0 1 {name=l209 lab=m6b_1}
C {lab_pin.sym} 700 4420 0 0 {name=l210 lab=ib}
C {lab_pin.sym} 740 4450 0 1 {name=l211 lab=m6b_2}
C {lab_pin.sym} 740 4420 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4420 0 0 {name=M6B3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4390 0 1 {name=l213 lab=m6b_2}
C {lab_pin.sym} 1120 4420 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 1160 4450 0 1 {name=l215 lab=m6b_3}
C {lab_pin.sym} 1160 4420 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4420 0 0 {name=M6B4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4390 0 1 {name=l217 lab=m6b_3}
C {lab_pin.sym} 1540 4420 0 0 {name=l218 lab=ib}
C {lab_pin.sym} 1580 4450 0 1 {name=l219 lab=m6b_4}
C {lab_pin.sym} 1580 4420 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4640 0 0 {name=M6B5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4610 0 1 {name=l221 lab=m6b_4}
C {lab_pin.sym} 280 4640 0 0 {name=l222 lab=ib}
C {lab_pin.sym} 320 4670 0 1 {name=l223 lab=m6b_5}
C {lab_pin.sym} 320 4640 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4640 0 0 {name=M6B6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4610 0 1 {name=l225 lab=m6b_5}
C {lab_pin.sym} 700 4640 0 0 {name=l226 lab=ib}
C {lab_pin.sym} 740 4670 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 740 4640 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4640 0 0 {name=M6C1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4610 0 1 {name=l229 lab=f2}
C {lab_pin.sym} 1120 4640 0 0 {name=l230 lab=ib}
C {lab_pin.sym} 1160 4670 0 1 {name=l231 lab=m6c_1}
C {lab_pin.sym} 1160 4640 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4640 0 0 {name=M6C2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4610 0 1 {name=l233 lab=m6c_1}
C {lab_pin.sym} 1540 4640 0 0 {name=l234 lab=ib}
C {lab_pin.sym} 1580 4670 0 1 {name=l235 lab=m6c_2}
C {lab_pin.sym} 1580 4640 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4860 0 0 {name=M6C3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4830 0 1 {name=l237 lab=m6c_2}
C {lab_pin.sym} 280 4860 0 0 {name=l238 lab=ib}
C {lab_pin.sym} 320 4890 0 1 {name=l239 lab=m6c_3}
C {lab_pin.sym} 320 4860 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4860 0 0 {name=M6C4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4830 0 1 {name=l241 lab=m6c_3}
C {lab_pin.sym} 700 4860 0 0 {name=l242 lab=ib}
C {lab_pin.sym} 740 4890 0 1 {name=l243 lab=m6c_4}
C {lab_pin.sym} 740 4860 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4860 0 0 {name=M6C5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4830 0 1 {name=l245 lab=m6c_4}
C {lab_pin.sym} 1120 4860 0 0 {name=l246 lab=ib}
C {lab_pin.sym} 1160 4890 0 1 {name=l247 lab=m6c_5}
C {lab_pin.sym} 1160 4860 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4860 0 0 {name=M6C6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4830 0 1 {name=l249 lab=m6c_5}
C {lab_pin.sym} 1540 4860 0 0 {name=l250 lab=ib}
C {lab_pin.sym} 1580 4890 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1580 4860 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5080 0 0 {name=MB1A1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5050 0 1 {name=l253 lab=ib}
C {lab_pin.sym} 280 5080 0 0 {name=l254 lab=ib}
C {lab_pin.sym} 320 5110 0 1 {name=l255 lab=mb1a_1}
C {lab_pin.sym} 320 5080 0 1 {name=l256 lab=vss}
T {reference diode for ib, two strings} 370 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5080 0 0 {name=MB1A2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5050 0 1 {name=l257 lab=mb1a_1}
C {lab_pin.sym} 700 5080 0 0 {name=l258 lab=ib}
C {lab_pin.sym} 740 5110 0 1 {name=l259 lab=mb1a_2}
C {lab_pin.sym} 740 5080 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5080 0 0 {name=MB1A3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5050 0 1 {name=l261 lab=mb1a_2}
C {lab_pin.sym} 1120 5080 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 1160 5110 0 1 {name=l263 lab=mb1a_3}
C {lab_pin.sym} 1160 5080 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5080 0 0 {name=MB1A4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5050 0 1 {name=l265 lab=mb1a_3}
C {lab_pin.sym} 1540 5080 0 0 {name=l266 lab=ib}
C {lab_pin.sym} 1580 5110 0 1 {name=l267 lab=mb1a_4}
C {lab_pin.sym} 1580 5080 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5300 0 0 {name=MB1A5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5270 0 1 {name=l269 lab=mb1a_4}
C {lab_pin.sym} 280 5300 0 0 {name=l270 lab=ib}
C {lab_pin.sym} 320 5330 0 1 {name=l271 lab=mb1a_5}
C {lab_pin.sym} 320 5300 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 5300 0 0 {name=MB1A6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5270 0 1 {name=l273 lab=mb1a_5}
C {lab_pin.sym} 700 5300 0 0 {name=l274 lab=ib}
C {lab_pin.sym} 740 5330 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 740 5300 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5300 0 0 {name=MB1B1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5270 0 1 {name=l277 lab=ib}
C {lab_pin.sym} 1120 5300 0 0 {name=l278 lab=ib}
C {lab_pin.sym} 1160 5330 0 1 {name=l279 lab=mb1b_1}
C {lab_pin.sym} 1160 5300 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5300 0 0 {name=MB1B2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5270 0 1 {name=l281 lab=mb1b_1}
C {lab_pin.sym} 1540 5300 0 0 {name=l282 lab=ib}
C {lab_pin.sym} 1580 5330 0 1 {name=l283 lab=mb1b_2}
C {lab_pin.sym} 1580 5300 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5520 0 0 {name=MB1B3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5490 0 1 {name=l285 lab=mb1b_2}
C {lab_pin.sym} 280 5520 0 0 {name=l286 lab=ib}
C {lab_pin.sym} 320 5550 0 1 {name=l287 lab=mb1b_3}
C {lab_pin.sym} 320 5520 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 5520 0 0 {name=MB1B4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5490 0 1 {name=l289 lab=mb1b_3}
C {lab_pin.sym} 700 5520 0 0 {name=l290 lab=ib}
C {lab_pin.sym} 740 5550 0 1 {name=l291 lab=mb1b_4}
C {lab_pin.sym} 740 5520 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5520 0 0 {name=MB1B5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5490 0 1 {name=l293 lab=mb1b_4}
C {lab_pin.sym} 1120 5520 0 0 {name=l294 lab=ib}
C {lab_pin.sym} 1160 5550 0 1 {name=l295 lab=mb1b_5}
C {lab_pin.sym} 1160 5520 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5520 0 0 {name=MB1B6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5490 0 1 {name=l297 lab=mb1b_5}
C {lab_pin.sym} 1540 5520 0 0 {name=l298 lab=ib}
C {lab_pin.sym} 1580 5550 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1580 5520 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5740 0 0 {name=MB21 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5710 0 1 {name=l301 lab=vcp}
C {lab_pin.sym} 280 5740 0 0 {name=l302 lab=ib}
C {lab_pin.sym} 320 5770 0 1 {name=l303 lab=mb2_1}
C {lab_pin.sym} 320 5740 0 1 {name=l304 lab=vss}
T {narrow string, a quarter of ib, for the cascode bias} 370 5690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5740 0 0 {name=MB22 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5710 0 1 {name=l305 lab=mb2_1}
C {lab_pin.sym} 700 5740 0 0 {name=l306 lab=ib}
C {lab_pin.sym} 740 5770 0 1 {name=l307 lab=mb2_2}
C {lab_pin.sym} 740 5740 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5740 0 0 {name=MB23 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5710 0 1 {name=l309 lab=mb2_2}
C {lab_pin.sym} 1120 5740 0 0 {name=l310 lab=ib}
C {lab_pin.sym} 1160 5770 0 1 {name=l311 lab=mb2_3}
C {lab_pin.sym} 1160 5740 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5740 0 0 {name=MB24 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5710 0 1 {name=l313 lab=mb2_3}
C {lab_pin.sym} 1540 5740 0 0 {name=l314 lab=ib}
C {lab_pin.sym} 1580 5770 0 1 {name=l315 lab=mb2_4}
C {lab_pin.sym} 1580 5740 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5960 0 0 {name=MB25 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5930 0 1 {name=l317 lab=mb2_4}
C {lab_pin.sym} 280 5960 0 0 {name=l318 lab=ib}
C {lab_pin.sym} 320 5990 0 1 {name=l319 lab=mb2_5}
C {lab_pin.sym} 320 5960 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 5960 0 0 {name=MB26 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5930 0 1 {name=l321 lab=mb2_5}
C {lab_pin.sym} 700 5960 0 0 {name=l322 lab=ib}
C {lab_pin.sym} 740 5990 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 740 5960 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 5960 0 0 {name=M91 W=2.52 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5990 0 1 {name=l325 lab=t1}
C {lab_pin.sym} 1120 5960 0 0 {name=l326 lab=a1}
C {lab_pin.sym} 1160 5930 0 1 {name=l327 lab=m9_1}
C {lab_pin.sym} 1160 5960 0 1 {name=l328 lab=vdd}
T {top mirror, long for flicker noise, W 2.52. Moderate inversion: vsg - vth about 90 mV at the nominal code and 150 mV at code 7. With W 0.84 its vsg at 8 units of code 7 left a1 at 0.19 to 0.27 V at 1.62 V, which put the cascode M7 in triode and cut f0 by a quarter} 1210 5910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5960 0 0 {name=M92 W=2.52 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5990 0 1 {name=l329 lab=m9_1}
C {lab_pin.sym} 1540 5960 0 0 {name=l330 lab=a1}
C {lab_pin.sym} 1580 5930 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1580 5960 0 1 {name=l332 lab=vdd}
T {W 2.52 as M91} 1630 5910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 6180 0 0 {name=M101 W=2.52 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6210 0 1 {name=l333 lab=t2}
C {lab_pin.sym} 280 6180 0 0 {name=l334 lab=a1}
C {lab_pin.sym} 320 6150 0 1 {name=l335 lab=m10_1}
C {lab_pin.sym} 320 6180 0 1 {name=l336 lab=vdd}
T {top mirror, W 2.52 as M91} 370 6130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 6180 0 0 {name=M102 W=2.52 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6210 0 1 {name=l337 lab=m10_1}
C {lab_pin.sym} 700 6180 0 0 {name=l338 lab=a1}
C {lab_pin.sym} 740 6150 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 740 6180 0 1 {name=l340 lab=vdd}
T {W 2.52 as M91} 790 6130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 6180 0 0 {name=MB31 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6210 0 1 {name=l341 lab=vcp}
C {lab_pin.sym} 1120 6180 0 0 {name=l342 lab=vcp}
C {lab_pin.sym} 1160 6150 0 1 {name=l343 lab=mb3_1}
C {lab_pin.sym} 1160 6180 0 1 {name=l344 lab=vdd}
T {long diode sets vcp} 1210 6130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6180 0 0 {name=MB32 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6210 0 1 {name=l345 lab=mb3_1}
C {lab_pin.sym} 1540 6180 0 0 {name=l346 lab=vcp}
C {lab_pin.sym} 1580 6150 0 1 {name=l347 lab=mb3_2}
C {lab_pin.sym} 1580 6180 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 6400 0 0 {name=MB33 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6430 0 1 {name=l349 lab=mb3_2}
C {lab_pin.sym} 280 6400 0 0 {name=l350 lab=vcp}
C {lab_pin.sym} 320 6370 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 320 6400 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 6400 0 0 {name=MB41 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6430 0 1 {name=l353 lab=vcn}
C {lab_pin.sym} 700 6400 0 0 {name=l354 lab=vcp}
C {lab_pin.sym} 740 6370 0 1 {name=l355 lab=mb4_1}
C {lab_pin.sym} 740 6400 0 1 {name=l356 lab=vdd}
T {copy of MB3} 790 6350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 6400 0 0 {name=MB42 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6430 0 1 {name=l357 lab=mb4_1}
C {lab_pin.sym} 1120 6400 0 0 {name=l358 lab=vcp}
C {lab_pin.sym} 1160 6370 0 1 {name=l359 lab=mb4_2}
C {lab_pin.sym} 1160 6400 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6400 0 0 {name=MB43 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6430 0 1 {name=l361 lab=mb4_2}
C {lab_pin.sym} 1540 6400 0 0 {name=l362 lab=vcp}
C {lab_pin.sym} 1580 6370 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1580 6400 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 6620 0 0 {name=MB51 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6590 0 1 {name=l365 lab=vcn}
C {lab_pin.sym} 280 6620 0 0 {name=l366 lab=vcn}
C {lab_pin.sym} 320 6650 0 1 {name=l367 lab=mb5_1}
C {lab_pin.sym} 320 6620 0 1 {name=l368 lab=vss}
T {long diode sets vcn} 370 6570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 6620 0 0 {name=MB52 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6590 0 1 {name=l369 lab=mb5_1}
C {lab_pin.sym} 700 6620 0 0 {name=l370 lab=vcn}
C {lab_pin.sym} 740 6650 0 1 {name=l371 lab=mb5_2}
C {lab_pin.sym} 740 6620 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 6620 0 0 {name=MB53 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6590 0 1 {name=l373 lab=mb5_2}
C {lab_pin.sym} 1120 6620 0 0 {name=l374 lab=vcn}
C {lab_pin.sym} 1160 6650 0 1 {name=l375 lab=mb5_3}
C {lab_pin.sym} 1160 6620 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 6620 0 0 {name=MB54 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6590 0 1 {name=l377 lab=mb5_3}
C {lab_pin.sym} 1540 6620 0 0 {name=l378 lab=vcn}
C {lab_pin.sym} 1580 6650 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 1580 6620 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 6840 0 0 {name=M1B W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6870 0 1 {name=l381 lab=f1}
C {lab_pin.sym} 280 6840 0 0 {name=l382 lab=g1}
C {lab_pin.sym} 320 6810 0 1 {name=l383 lab=tail}
C {lab_pin.sym} 320 6840 0 1 {name=l384 lab=tail}
T {input pair, 6 units of w 8} 370 6790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 6840 0 0 {name=M1C W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6870 0 1 {name=l385 lab=f1}
C {lab_pin.sym} 700 6840 0 0 {name=l386 lab=g1}
C {lab_pin.sym} 740 6810 0 1 {name=l387 lab=tail}
C {lab_pin.sym} 740 6840 0 1 {name=l388 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1140 6840 0 0 {name=M1D W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6870 0 1 {name=l389 lab=f1}
C {lab_pin.sym} 1120 6840 0 0 {name=l390 lab=g1}
C {lab_pin.sym} 1160 6810 0 1 {name=l391 lab=tail}
C {lab_pin.sym} 1160 6840 0 1 {name=l392 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6840 0 0 {name=M1E W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6870 0 1 {name=l393 lab=f1}
C {lab_pin.sym} 1540 6840 0 0 {name=l394 lab=g1}
C {lab_pin.sym} 1580 6810 0 1 {name=l395 lab=tail}
C {lab_pin.sym} 1580 6840 0 1 {name=l396 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 7060 0 0 {name=M1F W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 7090 0 1 {name=l397 lab=f1}
C {lab_pin.sym} 280 7060 0 0 {name=l398 lab=g1}
C {lab_pin.sym} 320 7030 0 1 {name=l399 lab=tail}
C {lab_pin.sym} 320 7060 0 1 {name=l400 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 720 7060 0 0 {name=M2B W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 7090 0 1 {name=l401 lab=f2}
C {lab_pin.sym} 700 7060 0 0 {name=l402 lab=g2}
C {lab_pin.sym} 740 7030 0 1 {name=l403 lab=tail}
C {lab_pin.sym} 740 7060 0 1 {name=l404 lab=tail}
T {input pair, 6 units of w 8} 790 7010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 7060 0 0 {name=M2C W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 7090 0 1 {name=l405 lab=f2}
C {lab_pin.sym} 1120 7060 0 0 {name=l406 lab=g2}
C {lab_pin.sym} 1160 7030 0 1 {name=l407 lab=tail}
C {lab_pin.sym} 1160 7060 0 1 {name=l408 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1560 7060 0 0 {name=M2D W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 7090 0 1 {name=l409 lab=f2}
C {lab_pin.sym} 1540 7060 0 0 {name=l410 lab=g2}
C {lab_pin.sym} 1580 7030 0 1 {name=l411 lab=tail}
C {lab_pin.sym} 1580 7060 0 1 {name=l412 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 7280 0 0 {name=M2E W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 7310 0 1 {name=l413 lab=f2}
C {lab_pin.sym} 280 7280 0 0 {name=l414 lab=g2}
C {lab_pin.sym} 320 7250 0 1 {name=l415 lab=tail}
C {lab_pin.sym} 320 7280 0 1 {name=l416 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 720 7280 0 0 {name=M2F W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 7310 0 1 {name=l417 lab=f2}
C {lab_pin.sym} 700 7280 0 0 {name=l418 lab=g2}
C {lab_pin.sym} 740 7250 0 1 {name=l419 lab=tail}
C {lab_pin.sym} 740 7280 0 1 {name=l420 lab=tail}
T {settle switches: each floating gate and each gate pair's middle well joined to its own input while settle_p is low and settle_n high} 3200 320 0 0 0.2 0.2 {}
T {complementary, because a pfet alone passes vcm only in deep subthreshold at ss and 0 C; pfet wells on vdd, so no junction forward-biases when the input swings in an overload} 3200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 460 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3220 430 0 1 {name=lMS1s lab=inp}
C {lab_pin.sym} 3180 460 0 0 {name=lMS1g lab=settle_p}
C {lab_pin.sym} 3220 460 0 1 {name=lMS1b lab=vdd}
C {lab_pin.sym} 3220 490 0 1 {name=lMS1d lab=g1}
T {w 0.42 l 0.15: about 0.1 mV of channel charge on the gate} 3270 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 460 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3640 430 0 1 {name=lMS1Nd lab=g1}
C {lab_pin.sym} 3600 460 0 0 {name=lMS1Ng lab=settle_n}
C {lab_pin.sym} 3640 460 0 1 {name=lMS1Nb lab=vss}
C {lab_pin.sym} 3640 490 0 1 {name=lMS1Ns lab=inp}
T {drain as the pfet's, so the two junctions' leakage cancels} 3690 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 680 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3220 650 0 1 {name=lMS2s lab=inn}
C {lab_pin.sym} 3180 680 0 0 {name=lMS2g lab=settle_p}
C {lab_pin.sym} 3220 680 0 1 {name=lMS2b lab=vdd}
C {lab_pin.sym} 3220 710 0 1 {name=lMS2d lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 3620 680 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3640 650 0 1 {name=lMS2Nd lab=g2}
C {lab_pin.sym} 3600 680 0 0 {name=lMS2Ng lab=settle_n}
C {lab_pin.sym} 3640 680 0 1 {name=lMS2Nb lab=vss}
C {lab_pin.sym} 3640 710 0 1 {name=lMS2Ns lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MW1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=lMW1s lab=inp}
C {lab_pin.sym} 3180 900 0 0 {name=lMW1g lab=settle_p}
C {lab_pin.sym} 3220 900 0 1 {name=lMW1b lab=vdd}
C {lab_pin.sym} 3220 930 0 1 {name=lMW1d lab=w1}
T {middle well, left by power-up where its elements take minutes at 0 C} 3270 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 900 0 0 {name=MW1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3640 870 0 1 {name=lMW1Nd lab=w1}
C {lab_pin.sym} 3600 900 0 0 {name=lMW1Ng lab=settle_n}
C {lab_pin.sym} 3640 900 0 1 {name=lMW1Nb lab=vss}
C {lab_pin.sym} 3640 930 0 1 {name=lMW1Ns lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1120 0 0 {name=MW2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 1 {name=lMW2s lab=inn}
C {lab_pin.sym} 3180 1120 0 0 {name=lMW2g lab=settle_p}
C {lab_pin.sym} 3220 1120 0 1 {name=lMW2b lab=vdd}
C {lab_pin.sym} 3220 1150 0 1 {name=lMW2d lab=w2}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1120 0 0 {name=MW2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad=1e-6 pd=0 spiceprefix=X}
C {lab_pin.sym} 3640 1090 0 1 {name=lMW2Nd lab=w2}
C {lab_pin.sym} 3600 1120 0 0 {name=lMW2Ng lab=settle_n}
C {lab_pin.sym} 3640 1120 0 1 {name=lMW2Nb lab=vss}
C {lab_pin.sym} 3640 1150 0 1 {name=lMW2Ns lab=inn}
T {drain junctions on the floating side, kit diodes of the drawn drain (0.42 x 0.29 um), since the mos junction has no shot noise; the devices' own drain area there is 1e-6 um2, because at zero area and perimeter bsim4 falls back to a 1e-14 a saturation current} 4200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4200 460 0 0 {name=DS1P model=diode_pd2nw_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4200 430 0 1 {name=lDS1Pc lab=vdd}
C {lab_pin.sym} 4200 490 0 1 {name=lDS1Pa lab=g1}
C {sky130_fd_pr/diode.sym} 4620 460 0 0 {name=DS1N model=diode_pw2nd_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4620 430 0 1 {name=lDS1Nc lab=g1}
C {lab_pin.sym} 4620 490 0 1 {name=lDS1Na lab=vss}
C {sky130_fd_pr/diode.sym} 4200 680 0 0 {name=DS2P model=diode_pd2nw_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4200 650 0 1 {name=lDS2Pc lab=vdd}
C {lab_pin.sym} 4200 710 0 1 {name=lDS2Pa lab=g2}
C {sky130_fd_pr/diode.sym} 4620 680 0 0 {name=DS2N model=diode_pw2nd_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4620 650 0 1 {name=lDS2Nc lab=g2}
C {lab_pin.sym} 4620 710 0 1 {name=lDS2Na lab=vss}
C {sky130_fd_pr/diode.sym} 4200 900 0 0 {name=DW1P model=diode_pd2nw_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4200 870 0 1 {name=lDW1Pc lab=vdd}
C {lab_pin.sym} 4200 930 0 1 {name=lDW1Pa lab=w1}
C {sky130_fd_pr/diode.sym} 4620 900 0 0 {name=DW1N model=diode_pw2nd_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4620 870 0 1 {name=lDW1Nc lab=w1}
C {lab_pin.sym} 4620 930 0 1 {name=lDW1Na lab=vss}
C {sky130_fd_pr/diode.sym} 4200 1120 0 0 {name=DW2P model=diode_pd2nw_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4200 1090 0 1 {name=lDW2Pc lab=vdd}
C {lab_pin.sym} 4200 1150 0 1 {name=lDW2Pa lab=w2}
C {sky130_fd_pr/diode.sym} 4620 1120 0 0 {name=DW2N model=diode_pw2nd_05v5 area=0.1218 perim=1.42 spiceprefix=X}
C {lab_pin.sym} 4620 1090 0 1 {name=lDW2Nc lab=w2}
C {lab_pin.sym} 4620 1150 0 1 {name=lDW2Na lab=vss}
