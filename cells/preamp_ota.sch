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
C {sky130_fd_pr/pfet_01v8.sym} 300 380 0 0 {name=M1 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l1 lab=f1}
C {lab_pin.sym} 280 380 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 350 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 320 380 0 1 {name=l4 lab=tail}
T {input pair, weak inversion for gm/I; short L keeps |Vth| low; well on tail} 370 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 380 0 0 {name=M2 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l5 lab=f2}
C {lab_pin.sym} 700 380 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 740 350 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 740 380 0 1 {name=l8 lab=tail}
T {input pair, matched to M1} 790 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M5 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l17 lab=a1}
C {lab_pin.sym} 280 600 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 320 630 0 1 {name=l19 lab=f1}
C {lab_pin.sym} 320 600 0 1 {name=l20 lab=vss}
T {folding cascode} 370 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M6 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l21 lab=out}
C {lab_pin.sym} 700 600 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 740 630 0 1 {name=l23 lab=f2}
C {lab_pin.sym} 740 600 0 1 {name=l24 lab=vss}
T {folding cascode} 790 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=M7 W=4 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 630 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 1120 600 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 1160 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 600 0 1 {name=l28 lab=vdd}
T {top mirror, 150 nA, strong inversion} 1210 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M8 W=4 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l29 lab=t2}
C {lab_pin.sym} 1540 600 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 1580 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l32 lab=vdd}
T {top mirror} 1630 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=M9 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l33 lab=a1}
C {lab_pin.sym} 280 820 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 320 790 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 320 820 0 1 {name=l36 lab=vdd}
T {top cascode} 370 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 820 0 0 {name=M10 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l37 lab=out}
C {lab_pin.sym} 700 820 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 740 790 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 740 820 0 1 {name=l40 lab=vdd}
T {top cascode} 790 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3100 0 0 {name=M3A1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l41 lab=f1}
C {lab_pin.sym} 280 3100 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 320 3130 0 1 {name=l43 lab=m3a_1}
C {lab_pin.sym} 320 3100 0 1 {name=l44 lab=vss}
T {sink 400 nA, four strings of the ib unit, strong inversion} 370 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3100 0 0 {name=M3A2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3070 0 1 {name=l45 lab=m3a_1}
C {lab_pin.sym} 700 3100 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 740 3130 0 1 {name=l47 lab=m3a_2}
C {lab_pin.sym} 740 3100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3100 0 0 {name=M3A3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3070 0 1 {name=l49 lab=m3a_2}
C {lab_pin.sym} 1120 3100 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1160 3130 0 1 {name=l51 lab=m3a_3}
C {lab_pin.sym} 1160 3100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3100 0 0 {name=M3A4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3070 0 1 {name=l53 lab=m3a_3}
C {lab_pin.sym} 1540 3100 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 1580 3130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 3100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3320 0 0 {name=M3B1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3290 0 1 {name=l57 lab=f1}
C {lab_pin.sym} 280 3320 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 320 3350 0 1 {name=l59 lab=m3b_1}
C {lab_pin.sym} 320 3320 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3320 0 0 {name=M3B2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3290 0 1 {name=l61 lab=m3b_1}
C {lab_pin.sym} 700 3320 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 740 3350 0 1 {name=l63 lab=m3b_2}
C {lab_pin.sym} 740 3320 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3320 0 0 {name=M3B3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3290 0 1 {name=l65 lab=m3b_2}
C {lab_pin.sym} 1120 3320 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1160 3350 0 1 {name=l67 lab=m3b_3}
C {lab_pin.sym} 1160 3320 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3320 0 0 {name=M3B4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3290 0 1 {name=l69 lab=m3b_3}
C {lab_pin.sym} 1540 3320 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1580 3350 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 3320 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3540 0 0 {name=M3C1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3510 0 1 {name=l73 lab=f1}
C {lab_pin.sym} 280 3540 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 320 3570 0 1 {name=l75 lab=m3c_1}
C {lab_pin.sym} 320 3540 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3540 0 0 {name=M3C2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3510 0 1 {name=l77 lab=m3c_1}
C {lab_pin.sym} 700 3540 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 740 3570 0 1 {name=l79 lab=m3c_2}
C {lab_pin.sym} 740 3540 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3540 0 0 {name=M3C3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3510 0 1 {name=l81 lab=m3c_2}
C {lab_pin.sym} 1120 3540 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1160 3570 0 1 {name=l83 lab=m3c_3}
C {lab_pin.sym} 1160 3540 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3540 0 0 {name=M3C4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3510 0 1 {name=l85 lab=m3c_3}
C {lab_pin.sym} 1540 3540 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1580 3570 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 3540 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3760 0 0 {name=M3D1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3730 0 1 {name=l89 lab=f1}
C {lab_pin.sym} 280 3760 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 320 3790 0 1 {name=l91 lab=m3d_1}
C {lab_pin.sym} 320 3760 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3760 0 0 {name=M3D2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3730 0 1 {name=l93 lab=m3d_1}
C {lab_pin.sym} 700 3760 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 740 3790 0 1 {name=l95 lab=m3d_2}
C {lab_pin.sym} 740 3760 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3760 0 0 {name=M3D3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3730 0 1 {name=l97 lab=m3d_2}
C {lab_pin.sym} 1120 3760 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 1160 3790 0 1 {name=l99 lab=m3d_3}
C {lab_pin.sym} 1160 3760 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3760 0 0 {name=M3D4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3730 0 1 {name=l101 lab=m3d_3}
C {lab_pin.sym} 1540 3760 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 1580 3790 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 3760 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3980 0 0 {name=M4A1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3950 0 1 {name=l105 lab=f2}
C {lab_pin.sym} 280 3980 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 320 4010 0 1 {name=l107 lab=m4a_1}
C {lab_pin.sym} 320 3980 0 1 {name=l108 lab=vss}
T {sink} 370 3930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3980 0 0 {name=M4A2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3950 0 1 {name=l109 lab=m4a_1}
C {lab_pin.sym} 700 3980 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 740 4010 0 1 {name=l111 lab=m4a_2}
C {lab_pin.sym} 740 3980 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3980 0 0 {name=M4A3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3950 0 1 {name=l113 lab=m4a_2}
C {lab_pin.sym} 1120 3980 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1160 4010 0 1 {name=l115 lab=m4a_3}
C {lab_pin.sym} 1160 3980 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3980 0 0 {name=M4A4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3950 0 1 {name=l117 lab=m4a_3}
C {lab_pin.sym} 1540 3980 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1580 4010 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1580 3980 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4200 0 0 {name=M4B1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4170 0 1 {name=l121 lab=f2}
C {lab_pin.sym} 280 4200 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 320 4230 0 1 {name=l123 lab=m4b_1}
C {lab_pin.sym} 320 4200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4200 0 0 {name=M4B2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4170 0 1 {name=l125 lab=m4b_1}
C {lab_pin.sym} 700 4200 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 740 4230 0 1 {name=l127 lab=m4b_2}
C {lab_pin.sym} 740 4200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4200 0 0 {name=M4B3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4170 0 1 {name=l129 lab=m4b_2}
C {lab_pin.sym} 1120 4200 0 0 {name=l130 lab=ib}
C {lab_pin.sym} 1160 4230 0 1 {name=l131 lab=m4b_3}
C {lab_pin.sym} 1160 4200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4200 0 0 {name=M4B4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4170 0 1 {name=l133 lab=m4b_3}
C {lab_pin.sym} 1540 4200 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 1580 4230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1580 4200 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4420 0 0 {name=M4C1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4390 0 1 {name=l137 lab=f2}
C {lab_pin.sym} 280 4420 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 320 4450 0 1 {name=l139 lab=m4c_1}
C {lab_pin.sym} 320 4420 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4420 0 0 {name=M4C2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4390 0 1 {name=l141 lab=m4c_1}
C {lab_pin.sym} 700 4420 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 740 4450 0 1 {name=l143 lab=m4c_2}
C {lab_pin.sym} 740 4420 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4420 0 0 {name=M4C3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4390 0 1 {name=l145 lab=m4c_2}
C {lab_pin.sym} 1120 4420 0 0 {name=l146 lab=ib}
C {lab_pin.sym} 1160 4450 0 1 {name=l147 lab=m4c_3}
C {lab_pin.sym} 1160 4420 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4420 0 0 {name=M4C4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4390 0 1 {name=l149 lab=m4c_3}
C {lab_pin.sym} 1540 4420 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 1580 4450 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1580 4420 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4640 0 0 {name=M4D1 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4610 0 1 {name=l153 lab=f2}
C {lab_pin.sym} 280 4640 0 0 {name=l154 lab=ib}
C {lab_pin.sym} 320 4670 0 1 {name=l155 lab=m4d_1}
C {lab_pin.sym} 320 4640 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4640 0 0 {name=M4D2 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4610 0 1 {name=l157 lab=m4d_1}
C {lab_pin.sym} 700 4640 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 740 4670 0 1 {name=l159 lab=m4d_2}
C {lab_pin.sym} 740 4640 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4640 0 0 {name=M4D3 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4610 0 1 {name=l161 lab=m4d_2}
C {lab_pin.sym} 1120 4640 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 1160 4670 0 1 {name=l163 lab=m4d_3}
C {lab_pin.sym} 1160 4640 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4640 0 0 {name=M4D4 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4610 0 1 {name=l165 lab=m4d_3}
C {lab_pin.sym} 1540 4640 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 1580 4670 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1580 4640 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 4860 0 0 {name=MB11 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4830 0 1 {name=l169 lab=ib}
C {lab_pin.sym} 280 4860 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 320 4890 0 1 {name=l171 lab=mb1_1}
C {lab_pin.sym} 320 4860 0 1 {name=l172 lab=vss}
T {reference diode, 100 nA from ib} 370 4810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4860 0 0 {name=MB12 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4830 0 1 {name=l173 lab=mb1_1}
C {lab_pin.sym} 700 4860 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 740 4890 0 1 {name=l175 lab=mb1_2}
C {lab_pin.sym} 740 4860 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4860 0 0 {name=MB13 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4830 0 1 {name=l177 lab=mb1_2}
C {lab_pin.sym} 1120 4860 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 1160 4890 0 1 {name=l179 lab=mb1_3}
C {lab_pin.sym} 1160 4860 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 4860 0 0 {name=MB14 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4830 0 1 {name=l181 lab=mb1_3}
C {lab_pin.sym} 1540 4860 0 0 {name=l182 lab=ib}
C {lab_pin.sym} 1580 4890 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1580 4860 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5080 0 0 {name=MB21 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5050 0 1 {name=l185 lab=vcp}
C {lab_pin.sym} 280 5080 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 320 5110 0 1 {name=l187 lab=mb2_1}
C {lab_pin.sym} 320 5080 0 1 {name=l188 lab=vss}
T {copy of ib for the pfet cascode bias} 370 5030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5080 0 0 {name=MB22 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5050 0 1 {name=l189 lab=mb2_1}
C {lab_pin.sym} 700 5080 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 740 5110 0 1 {name=l191 lab=mb2_2}
C {lab_pin.sym} 740 5080 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5080 0 0 {name=MB23 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5050 0 1 {name=l193 lab=mb2_2}
C {lab_pin.sym} 1120 5080 0 0 {name=l194 lab=ib}
C {lab_pin.sym} 1160 5110 0 1 {name=l195 lab=mb2_3}
C {lab_pin.sym} 1160 5080 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5080 0 0 {name=MB24 W=1.68 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5050 0 1 {name=l197 lab=mb2_3}
C {lab_pin.sym} 1540 5080 0 0 {name=l198 lab=ib}
C {lab_pin.sym} 1580 5110 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1580 5080 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 5300 0 0 {name=MB31 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5330 0 1 {name=l201 lab=vcp}
C {lab_pin.sym} 280 5300 0 0 {name=l202 lab=vcp}
C {lab_pin.sym} 320 5270 0 1 {name=l203 lab=mb3_1}
C {lab_pin.sym} 320 5300 0 1 {name=l204 lab=vdd}
T {long diode sets vcp} 370 5250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 5300 0 0 {name=MB32 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5330 0 1 {name=l205 lab=mb3_1}
C {lab_pin.sym} 700 5300 0 0 {name=l206 lab=vcp}
C {lab_pin.sym} 740 5270 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 740 5300 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 5300 0 0 {name=MB41 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5330 0 1 {name=l209 lab=vcn}
C {lab_pin.sym} 1120 5300 0 0 {name=l210 lab=vcp}
C {lab_pin.sym} 1160 5270 0 1 {name=l211 lab=mb4_1}
C {lab_pin.sym} 1160 5300 0 1 {name=l212 lab=vdd}
T {copy of MB3} 1210 5250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 5300 0 0 {name=MB42 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5330 0 1 {name=l213 lab=mb4_1}
C {lab_pin.sym} 1540 5300 0 0 {name=l214 lab=vcp}
C {lab_pin.sym} 1580 5270 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1580 5300 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 5520 0 0 {name=MB51 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5490 0 1 {name=l217 lab=vcn}
C {lab_pin.sym} 280 5520 0 0 {name=l218 lab=vcn}
C {lab_pin.sym} 320 5550 0 1 {name=l219 lab=mb5_1}
C {lab_pin.sym} 320 5520 0 1 {name=l220 lab=vss}
T {long diode sets vcn} 370 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5520 0 0 {name=MB52 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5490 0 1 {name=l221 lab=mb5_1}
C {lab_pin.sym} 700 5520 0 0 {name=l222 lab=vcn}
C {lab_pin.sym} 740 5550 0 1 {name=l223 lab=mb5_2}
C {lab_pin.sym} 740 5520 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5520 0 0 {name=MB53 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5490 0 1 {name=l225 lab=mb5_2}
C {lab_pin.sym} 1120 5520 0 0 {name=l226 lab=vcn}
C {lab_pin.sym} 1160 5550 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1160 5520 0 1 {name=l228 lab=vss}
