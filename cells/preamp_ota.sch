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
C {sky130_fd_pr/nfet_01v8.sym} 1140 380 0 0 {name=M3 W=7.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 350 0 1 {name=l9 lab=f1}
C {lab_pin.sym} 1120 380 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1160 410 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 380 0 1 {name=l12 lab=vss}
T {sink 375 nA, 3.75 x MB1} 1210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=M4 W=7.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 1540 380 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1580 410 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l16 lab=vss}
T {sink 375 nA, 3.75 x MB1} 1630 330 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=M7 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 630 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 1120 600 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 1160 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 600 0 1 {name=l28 lab=vdd}
T {top mirror, 125 nA, long L for low noise} 1210 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M8 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 820 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 790 0 1 {name=l41 lab=ib}
C {lab_pin.sym} 1120 820 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1160 850 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 820 0 1 {name=l44 lab=vss}
T {reference diode, 100 nA from ib} 1210 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 820 0 0 {name=MB2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 1540 820 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 1580 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 820 0 1 {name=l48 lab=vss}
T {copy of ib for the pfet cascode bias} 1630 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MB3 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 280 1040 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 320 1010 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 320 1040 0 1 {name=l52 lab=vdd}
T {long diode sets vcp} 370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MB4 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l53 lab=vcn}
C {lab_pin.sym} 700 1040 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 740 1010 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l56 lab=vdd}
T {copy of MB3 feeds the nfet cascode bias} 790 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=MB5 W=0.42 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1120 1040 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1160 1070 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1160 1040 0 1 {name=l60 lab=vss}
T {long diode sets vcn} 1210 990 0 0 0.2 0.2 {}
