v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 0.42 L 0.15 switches: nfet_01v8 vth peaks near minimum L, so leakage with mux at vss is lowest here} 200 -200 0 0 0.3 0.3 {}
T {keep sel0..sel3 low while test_en is low, else the pulldown fights the selected switch} 200 -170 0 0 0.3 0.3 {}
T {channels 1 to 3 repeat the channel 0 sizes} 200 -140 0 0 0.3 0.3 {}
T {minimum inverter, one pfet gate} 200 260 0 0 0.3 0.3 {}
T {minimum switch, under 1 fF on pre} 400 290 0 0 0.3 0.3 {}
T {minimum inverter} 1800 260 0 0 0.3 0.3 {}
T {pulldown only holds mux at vss} 2000 290 0 0 0.3 0.3 {}
T {mux runs to the pad buffer: ~20 fF wire} 2000 320 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=pre}
C {iopin.sym} 0 120 0 0 {name=p4 lab=out}
C {iopin.sym} 0 160 0 0 {name=p5 lab=lp}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} 0 240 0 0 {name=p7 lab=sel0}
C {iopin.sym} 0 280 0 0 {name=p8 lab=sel1}
C {iopin.sym} 0 320 0 0 {name=p9 lab=sel2}
C {iopin.sym} 0 360 0 0 {name=p10 lab=sel3}
C {iopin.sym} 0 400 0 0 {name=p11 lab=test_en}
C {iopin.sym} 0 440 0 0 {name=p12 lab=mux}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=sel0_b}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=sel0_b}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=pre}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=mux}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=pre}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=sel0_b}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=mux}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=sel1_b}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=sel1_b}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=mux}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=sel1_b}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=mux}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 1020 130 0 1 {name=l35 lab=sel2_b}
C {lab_pin.sym} 1020 100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=sel2_b}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=sel2}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=lp}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=mux}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=lp}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=sel2_b}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=mux}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 1420 130 0 1 {name=l51 lab=sel3_b}
C {lab_pin.sym} 1420 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l53 lab=sel3_b}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=sel3}
C {lab_pin.sym} 1420 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 1580 100 0 0 {name=l58 lab=sel3}
C {lab_pin.sym} 1620 130 0 1 {name=l59 lab=mux}
C {lab_pin.sym} 1620 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=sel3_b}
C {lab_pin.sym} 1620 230 0 1 {name=l63 lab=mux}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l66 lab=test_en}
C {lab_pin.sym} 1820 130 0 1 {name=l67 lab=test_en_b}
C {lab_pin.sym} 1820 100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l69 lab=test_en_b}
C {lab_pin.sym} 1780 200 0 0 {name=l70 lab=test_en}
C {lab_pin.sym} 1820 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l73 lab=mux}
C {lab_pin.sym} 1980 100 0 0 {name=l74 lab=test_en_b}
C {lab_pin.sym} 2020 130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l76 lab=vss}
