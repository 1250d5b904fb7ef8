v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four back-to-back pfet pairs in series, about 55 mV across each element at 220 mV} 0 -200 0 0 0.3 0.3 {}
T {every well on b, the driven end, so the floating end a sees only a zero-biased p+ junction} 0 -170 0 0 0.3 0.3 {}
T {W 0.42 L 1: junction conduction sets about 6e11 ohm at 70 C, 6e13 at 27 C} 0 -140 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=m1}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=m1}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=m3}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=m3}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=m4}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=b}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=m4}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=b}
