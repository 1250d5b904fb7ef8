v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one back-to-back pair of mos-bipolar elements: each gate on its own drain, source and well shared at m} 0 -200 0 0 0.3 0.3 {}
T {well to substrate junction of the shared well, an estimate for a 1.3 x 1.9 um well} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=m}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=a}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M2 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=m}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=b}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=b}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=m}
C {sky130_fd_pr/diode.sym} 600 100 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=2.5 perim=6.4 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l9 lab=m}
C {lab_pin.sym} 600 130 0 1 {name=l10 lab=0}
T {the substrate is the global ground} 620 140 0 0 0.2 0.2 {}
