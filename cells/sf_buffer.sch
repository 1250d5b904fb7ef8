v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the follower drops about 0.5 V at its 100 nA, so mux below ~0.6 V pushes the sink toward triode; at slow_cold out rests at 0.553 V, at its edge} 200 -200 0 0 0.3 0.3 {}
T {W 2 L 4: matching, vdsat ~55 mV} 200 260 0 0 0.3 0.3 {}
T {W 10 L 1: weak inversion at 100 nA} 560 50 0 0 0.3 0.3 {}
T {atest runs to the pad: ~10 pF plus tester} 560 110 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=mux}
C {iopin.sym} 0 120 0 0 {name=p4 lab=atest}
C {iopin.sym} 0 160 0 0 {name=p5 lab=isf}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=isf}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=isf}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=atest}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=isf}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M3 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 60 0 0 {name=l10 lab=mux}
C {lab_pin.sym} 420 90 0 1 {name=l11 lab=atest}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=vss}
