v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=iref}
C {iopin.sym} 0 120 0 0 {name=p4 lab=code0}
C {iopin.sym} 0 160 0 0 {name=p5 lab=code1}
C {iopin.sym} 0 200 0 0 {name=p6 lab=code2}
C {iopin.sym} 0 240 0 0 {name=p7 lab=test_en}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} 0 320 0 0 {name=p9 lab=inj}
C {iopin.sym} 0 360 0 0 {name=p10 lab=tailp}
C {iopin.sym} 0 400 0 0 {name=p11 lab=ibp}
C {iopin.sym} 0 440 0 0 {name=p12 lab=tail1}
C {iopin.sym} 0 480 0 0 {name=p13 lab=tail2}
C {iopin.sym} 0 520 0 0 {name=p14 lab=tail3}
C {iopin.sym} 0 560 0 0 {name=p15 lab=ib1}
C {iopin.sym} 0 600 0 0 {name=p16 lab=ib2}
C {iopin.sym} 0 640 0 0 {name=p17 lab=ib3}
C {iopin.sym} 0 680 0 0 {name=p18 lab=isf}
C {iopin.sym} 0 720 0 0 {name=p19 lab=vcmf}
C {iopin.sym} 0 760 0 0 {name=p20 lab=rst_n}
C {iopin.sym} 0 800 0 0 {name=p21 lab=settle_p}
C {iopin.sym} 0 840 0 0 {name=p22 lab=settle_n}
C {iopin.sym} 0 880 0 0 {name=p23 lab=settle_in_p}
C {iopin.sym} 0 920 0 0 {name=p24 lab=settle_in_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=MP0 W=96 L=4 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 280 820 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 320 790 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 820 0 1 {name=l4 lab=vdd}
T {master diode, 100 nA in 24 fingers of 4 um: 4.17 nA a finger} 370 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 820 0 0 {name=CP0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 790 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 850 0 1 {name=l6 lab=iref}
T {gate held to vdd, 1 pf} 790 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 820 0 0 {name=MTP W=480 L=4 nf=120 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 850 0 1 {name=l7 lab=tailp}
C {lab_pin.sym} 1120 820 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 1160 790 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1160 820 0 1 {name=l10 lab=vdd}
T {preamp tail, 500 nA} 1210 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 820 0 0 {name=MIP W=96 L=4 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l11 lab=ibp}
C {lab_pin.sym} 1540 820 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 1580 790 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1580 820 0 1 {name=l14 lab=vdd}
T {preamp cascode bias, 100 nA} 1630 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MT1a W=24 L=4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} 280 1040 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 320 1010 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 1040 0 1 {name=l18 lab=vdd}
T {ota1 legs are 2/3 of tail2's, so q = 1.5 against tail2 and tail3. Fixed leg 0.75 unit (25 nA)} 370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MT10 W=32 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l19 lab=tail1_b0}
C {lab_pin.sym} 700 1040 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 740 1010 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l22 lab=vdd}
T {1 unit on code0} 790 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1040 0 0 {name=ST10 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 1 {name=l23 lab=tail1}
C {lab_pin.sym} 1120 1040 0 0 {name=l24 lab=code0_n}
C {lab_pin.sym} 1160 1010 0 1 {name=l25 lab=tail1_b0}
C {lab_pin.sym} 1160 1040 0 1 {name=l26 lab=vdd}
T {code switch} 1210 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=MT11 W=72 L=4 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l27 lab=tail1_b1}
C {lab_pin.sym} 1540 1040 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 1580 1010 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 1040 0 1 {name=l30 lab=vdd}
T {2.25 units on code1} 1630 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1260 0 0 {name=ST11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 280 1260 0 0 {name=l32 lab=code1_n}
C {lab_pin.sym} 320 1230 0 1 {name=l33 lab=tail1_b1}
C {lab_pin.sym} 320 1260 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1260 0 0 {name=MT12 W=152 L=4 nf=38 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l35 lab=tail1_b2}
C {lab_pin.sym} 700 1260 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 740 1230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 740 1260 0 1 {name=l38 lab=vdd}
T {4.75 units on code2} 790 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1260 0 0 {name=ST12 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1290 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 1120 1260 0 0 {name=l40 lab=code2_n}
C {lab_pin.sym} 1160 1230 0 1 {name=l41 lab=tail1_b2}
C {lab_pin.sym} 1160 1260 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1260 0 0 {name=MT2a W=36 L=4 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l43 lab=tail2}
C {lab_pin.sym} 1540 1260 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 1580 1230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 1260 0 1 {name=l46 lab=vdd}
T {unit 50 nA, fixed leg 0.75 unit, 200 nA at code 3: f0 = g / 2 pi c} 1630 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=MT20 W=48 L=4 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l47 lab=tail2_b0}
C {lab_pin.sym} 280 1480 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 320 1450 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 1480 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1480 0 0 {name=ST20 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 700 1480 0 0 {name=l52 lab=code0_n}
C {lab_pin.sym} 740 1450 0 1 {name=l53 lab=tail2_b0}
C {lab_pin.sym} 740 1480 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1480 0 0 {name=MT21 W=108 L=4 nf=27 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1510 0 1 {name=l55 lab=tail2_b1}
C {lab_pin.sym} 1120 1480 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 1160 1450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1160 1480 0 1 {name=l58 lab=vdd}
T {2.25 units on code1} 1210 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1480 0 0 {name=ST21 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l59 lab=tail2}
C {lab_pin.sym} 1540 1480 0 0 {name=l60 lab=code1_n}
C {lab_pin.sym} 1580 1450 0 1 {name=l61 lab=tail2_b1}
C {lab_pin.sym} 1580 1480 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MT22 W=228 L=4 nf=57 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l63 lab=tail2_b2}
C {lab_pin.sym} 280 1700 0 0 {name=l64 lab=iref}
C {lab_pin.sym} 320 1670 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 320 1700 0 1 {name=l66 lab=vdd}
T {4.75 units on code2. f0 grows as about the 0.83 power of the tail current, because the pair's gm/id falls and its gate capacitance rises with current. Legs of 0.75, 1, 2.25 and 4.75 units put f0 within 6% of (code + 1) / 4 of code 3's at tt, and code 3 keeps its 4 units} 370 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=ST22 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l67 lab=tail2}
C {lab_pin.sym} 700 1700 0 0 {name=l68 lab=code2_n}
C {lab_pin.sym} 740 1670 0 1 {name=l69 lab=tail2_b2}
C {lab_pin.sym} 740 1700 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1700 0 0 {name=MT3a W=36 L=4 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1730 0 1 {name=l71 lab=tail3}
C {lab_pin.sym} 1120 1700 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 1160 1670 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1160 1700 0 1 {name=l74 lab=vdd}
T {matched to tail2: fixed leg 0.75 unit} 1210 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1700 0 0 {name=MT30 W=48 L=4 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l75 lab=tail3_b0}
C {lab_pin.sym} 1540 1700 0 0 {name=l76 lab=iref}
C {lab_pin.sym} 1580 1670 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 1700 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1920 0 0 {name=ST30 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l79 lab=tail3}
C {lab_pin.sym} 280 1920 0 0 {name=l80 lab=code0_n}
C {lab_pin.sym} 320 1890 0 1 {name=l81 lab=tail3_b0}
C {lab_pin.sym} 320 1920 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MT31 W=108 L=4 nf=27 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l83 lab=tail3_b1}
C {lab_pin.sym} 700 1920 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 740 1890 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 740 1920 0 1 {name=l86 lab=vdd}
T {2.25 units on code1} 790 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1920 0 0 {name=ST31 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1950 0 1 {name=l87 lab=tail3}
C {lab_pin.sym} 1120 1920 0 0 {name=l88 lab=code1_n}
C {lab_pin.sym} 1160 1890 0 1 {name=l89 lab=tail3_b1}
C {lab_pin.sym} 1160 1920 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1920 0 0 {name=MT32 W=228 L=4 nf=57 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l91 lab=tail3_b2}
C {lab_pin.sym} 1540 1920 0 0 {name=l92 lab=iref}
C {lab_pin.sym} 1580 1890 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1580 1920 0 1 {name=l94 lab=vdd}
T {4.75 units on code2} 1630 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2140 0 0 {name=ST32 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l95 lab=tail3}
C {lab_pin.sym} 280 2140 0 0 {name=l96 lab=code2_n}
C {lab_pin.sym} 320 2110 0 1 {name=l97 lab=tail3_b2}
C {lab_pin.sym} 320 2140 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2140 0 0 {name=MB1a W=12 L=4 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l99 lab=ib1}
C {lab_pin.sym} 700 2140 0 0 {name=l100 lab=iref}
C {lab_pin.sym} 740 2110 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 740 2140 0 1 {name=l102 lab=vdd}
T {half of each tail1 leg for the ota cascode bias} 790 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2140 0 0 {name=MB10 W=16 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2170 0 1 {name=l103 lab=ib1_b0}
C {lab_pin.sym} 1120 2140 0 0 {name=l104 lab=iref}
C {lab_pin.sym} 1160 2110 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1160 2140 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2140 0 0 {name=SB10 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l107 lab=ib1}
C {lab_pin.sym} 1540 2140 0 0 {name=l108 lab=code0_n}
C {lab_pin.sym} 1580 2110 0 1 {name=l109 lab=ib1_b0}
C {lab_pin.sym} 1580 2140 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2360 0 0 {name=MB11 W=36 L=4 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l111 lab=ib1_b1}
C {lab_pin.sym} 280 2360 0 0 {name=l112 lab=iref}
C {lab_pin.sym} 320 2330 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 320 2360 0 1 {name=l114 lab=vdd}
T {half of MT11} 370 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2360 0 0 {name=SB11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2390 0 1 {name=l115 lab=ib1}
C {lab_pin.sym} 700 2360 0 0 {name=l116 lab=code1_n}
C {lab_pin.sym} 740 2330 0 1 {name=l117 lab=ib1_b1}
C {lab_pin.sym} 740 2360 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2360 0 0 {name=MB12 W=76 L=4 nf=19 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2390 0 1 {name=l119 lab=ib1_b2}
C {lab_pin.sym} 1120 2360 0 0 {name=l120 lab=iref}
C {lab_pin.sym} 1160 2330 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1160 2360 0 1 {name=l122 lab=vdd}
T {half of MT12} 1210 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2360 0 0 {name=SB12 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2390 0 1 {name=l123 lab=ib1}
C {lab_pin.sym} 1540 2360 0 0 {name=l124 lab=code2_n}
C {lab_pin.sym} 1580 2330 0 1 {name=l125 lab=ib1_b2}
C {lab_pin.sym} 1580 2360 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2580 0 0 {name=MB2a W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l127 lab=ib2}
C {lab_pin.sym} 280 2580 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 320 2550 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 320 2580 0 1 {name=l130 lab=vdd}
T {half of each tail2 leg, odd counts rounded to keep 24 fingers at code 3} 370 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2580 0 0 {name=MB20 W=24 L=4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l131 lab=ib2_b0}
C {lab_pin.sym} 700 2580 0 0 {name=l132 lab=iref}
C {lab_pin.sym} 740 2550 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 740 2580 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2580 0 0 {name=SB20 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2610 0 1 {name=l135 lab=ib2}
C {lab_pin.sym} 1120 2580 0 0 {name=l136 lab=code0_n}
C {lab_pin.sym} 1160 2550 0 1 {name=l137 lab=ib2_b0}
C {lab_pin.sym} 1160 2580 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2580 0 0 {name=MB21 W=52 L=4 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2610 0 1 {name=l139 lab=ib2_b1}
C {lab_pin.sym} 1540 2580 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 1580 2550 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1580 2580 0 1 {name=l142 lab=vdd}
T {half of MT21, rounded down} 1630 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2800 0 0 {name=SB21 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l143 lab=ib2}
C {lab_pin.sym} 280 2800 0 0 {name=l144 lab=code1_n}
C {lab_pin.sym} 320 2770 0 1 {name=l145 lab=ib2_b1}
C {lab_pin.sym} 320 2800 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2800 0 0 {name=MB22 W=112 L=4 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l147 lab=ib2_b2}
C {lab_pin.sym} 700 2800 0 0 {name=l148 lab=iref}
C {lab_pin.sym} 740 2770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 740 2800 0 1 {name=l150 lab=vdd}
T {half of MT22, rounded down} 790 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2800 0 0 {name=SB22 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2830 0 1 {name=l151 lab=ib2}
C {lab_pin.sym} 1120 2800 0 0 {name=l152 lab=code2_n}
C {lab_pin.sym} 1160 2770 0 1 {name=l153 lab=ib2_b2}
C {lab_pin.sym} 1160 2800 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2800 0 0 {name=MB3a W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 1 {name=l155 lab=ib3}
C {lab_pin.sym} 1540 2800 0 0 {name=l156 lab=iref}
C {lab_pin.sym} 1580 2770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1580 2800 0 1 {name=l158 lab=vdd}
T {half of each tail3 leg, rounded as ib2} 1630 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3020 0 0 {name=MB30 W=24 L=4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3050 0 1 {name=l159 lab=ib3_b0}
C {lab_pin.sym} 280 3020 0 0 {name=l160 lab=iref}
C {lab_pin.sym} 320 2990 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 320 3020 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 3020 0 0 {name=SB30 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3050 0 1 {name=l163 lab=ib3}
C {lab_pin.sym} 700 3020 0 0 {name=l164 lab=code0_n}
C {lab_pin.sym} 740 2990 0 1 {name=l165 lab=ib3_b0}
C {lab_pin.sym} 740 3020 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 3020 0 0 {name=MB31 W=52 L=4 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3050 0 1 {name=l167 lab=ib3_b1}
C {lab_pin.sym} 1120 3020 0 0 {name=l168 lab=iref}
C {lab_pin.sym} 1160 2990 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1160 3020 0 1 {name=l170 lab=vdd}
T {half of MT31, rounded down} 1210 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3020 0 0 {name=SB31 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3050 0 1 {name=l171 lab=ib3}
C {lab_pin.sym} 1540 3020 0 0 {name=l172 lab=code1_n}
C {lab_pin.sym} 1580 2990 0 1 {name=l173 lab=ib3_b1}
C {lab_pin.sym} 1580 3020 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3240 0 0 {name=MB32 W=112 L=4 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3270 0 1 {name=l175 lab=ib3_b2}
C {lab_pin.sym} 280 3240 0 0 {name=l176 lab=iref}
C {lab_pin.sym} 320 3210 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 320 3240 0 1 {name=l178 lab=vdd}
T {half of MT32, rounded down} 370 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3240 0 0 {name=SB32 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3270 0 1 {name=l179 lab=ib3}
C {lab_pin.sym} 700 3240 0 0 {name=l180 lab=code2_n}
C {lab_pin.sym} 740 3210 0 1 {name=l181 lab=ib3_b2}
C {lab_pin.sym} 740 3240 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 3240 0 0 {name=MSF W=96 L=4 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3270 0 1 {name=l183 lab=isf_s}
C {lab_pin.sym} 1120 3240 0 0 {name=l184 lab=iref}
C {lab_pin.sym} 1160 3210 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1160 3240 0 1 {name=l186 lab=vdd}
T {follower current, 100 nA} 1210 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3240 0 0 {name=SSF W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 1 {name=l187 lab=isf}
C {lab_pin.sym} 1540 3240 0 0 {name=l188 lab=test_en_n}
C {lab_pin.sym} 1580 3210 0 1 {name=l189 lab=isf_s}
C {lab_pin.sym} 1580 3240 0 1 {name=l190 lab=vdd}
T {on in test mode only} 1630 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3460 0 0 {name=MV0 W=48 L=4 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3490 0 1 {name=l191 lab=vb}
C {lab_pin.sym} 280 3460 0 0 {name=l192 lab=iref}
C {lab_pin.sym} 320 3430 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 320 3460 0 1 {name=l194 lab=vdd}
T {50 nA for the vcm sink} 370 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3460 0 0 {name=MV3 W=0.42 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3490 0 1 {name=l203 lab=vcm}
C {lab_pin.sym} 1540 3460 0 0 {name=l204 lab=vcm}
C {lab_pin.sym} 1580 3430 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1580 3460 0 1 {name=l206 lab=vdd}
T {replica diode: vsg of the pairs plus the tail headroom} 1630 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3680 0 0 {name=CV0 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3650 0 1 {name=l207 lab=vcm}
C {lab_pin.sym} 300 3710 0 1 {name=l208 lab=vss}
T {vcm decoupling, 2 pf} 370 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3680 0 0 {name=MR1 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3710 0 1 {name=l209 lab=mid}
C {lab_pin.sym} 700 3680 0 0 {name=l210 lab=mid}
C {lab_pin.sym} 740 3650 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 740 3680 0 1 {name=l212 lab=vdd}
T {rest level, equal diodes: vdd/2} 790 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 3680 0 0 {name=MR2 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3710 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1120 3680 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1160 3650 0 1 {name=l215 lab=mid}
C {lab_pin.sym} 1160 3680 0 1 {name=l216 lab=mid}
T {own well on mid} 1210 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3680 0 0 {name=MR3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3650 0 1 {name=l217 lab=inj}
C {lab_pin.sym} 1540 3680 0 0 {name=l218 lab=test_en_n}
C {lab_pin.sym} 1580 3710 0 1 {name=l219 lab=mid}
C {lab_pin.sym} 1580 3680 0 1 {name=l220 lab=vss}
T {rest switch, off in test mode} 1630 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3900 0 0 {name=MR4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3930 0 1 {name=l221 lab=inj}
C {lab_pin.sym} 280 3900 0 0 {name=l222 lab=test_en}
C {lab_pin.sym} 320 3870 0 1 {name=l223 lab=mid}
C {lab_pin.sym} 320 3900 0 1 {name=l224 lab=vdd}
T {rest switch} 370 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3900 0 0 {name=MIcode0p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3930 0 1 {name=l225 lab=code0_n}
C {lab_pin.sym} 700 3900 0 0 {name=l226 lab=code0}
C {lab_pin.sym} 740 3870 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 740 3900 0 1 {name=l228 lab=vdd}
T {inverter} 790 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3900 0 0 {name=MIcode0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3870 0 1 {name=l229 lab=code0_n}
C {lab_pin.sym} 1120 3900 0 0 {name=l230 lab=code0}
C {lab_pin.sym} 1160 3930 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1160 3900 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3900 0 0 {name=MIcode1p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3930 0 1 {name=l233 lab=code1_n}
C {lab_pin.sym} 1540 3900 0 0 {name=l234 lab=code1}
C {lab_pin.sym} 1580 3870 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1580 3900 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 4120 0 0 {name=MIcode1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4090 0 1 {name=l237 lab=code1_n}
C {lab_pin.sym} 280 4120 0 0 {name=l238 lab=code1}
C {lab_pin.sym} 320 4150 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 320 4120 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 4120 0 0 {name=MIcode2p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4150 0 1 {name=l241 lab=code2_n}
C {lab_pin.sym} 700 4120 0 0 {name=l242 lab=code2}
C {lab_pin.sym} 740 4090 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 740 4120 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4120 0 0 {name=MIcode2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4090 0 1 {name=l245 lab=code2_n}
C {lab_pin.sym} 1120 4120 0 0 {name=l246 lab=code2}
C {lab_pin.sym} 1160 4150 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1160 4120 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4120 0 0 {name=MItest_enp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4150 0 1 {name=l249 lab=test_en_n}
C {lab_pin.sym} 1540 4120 0 0 {name=l250 lab=test_en}
C {lab_pin.sym} 1580 4090 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1580 4120 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 4340 0 0 {name=MItest_enn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4310 0 1 {name=l253 lab=test_en_n}
C {lab_pin.sym} 280 4340 0 0 {name=l254 lab=test_en}
C {lab_pin.sym} 320 4370 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 320 4340 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 4560 0 0 {name=MF1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4590 0 1 {name=l257 lab=vcm}
C {lab_pin.sym} 700 4560 0 0 {name=l258 lab=vcm}
C {lab_pin.sym} 740 4530 0 1 {name=l259 lab=vf_m1}
C {lab_pin.sym} 740 4560 0 1 {name=l260 lab=vf_m1}
T {vcm low-pass, two back-to-back mos-bipolar pairs} 790 4510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 4560 0 0 {name=MF2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4590 0 1 {name=l261 lab=vf_n1}
C {lab_pin.sym} 1120 4560 0 0 {name=l262 lab=vf_n1}
C {lab_pin.sym} 1160 4530 0 1 {name=l263 lab=vf_m1}
C {lab_pin.sym} 1160 4560 0 1 {name=l264 lab=vf_m1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 4780 0 0 {name=CF0 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 4750 0 1 {name=l273 lab=vcmf}
C {lab_pin.sym} 720 4810 0 1 {name=l274 lab=vss}
T {filter capacitor, 8 pf} 790 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 4780 0 0 {name=MFS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 4810 0 1 {name=l275 lab=vcmf}
C {lab_pin.sym} 1120 4780 0 0 {name=l276 lab=settle_p}
C {lab_pin.sym} 1160 4750 0 1 {name=l277 lab=vcm}
C {lab_pin.sym} 1160 4780 0 1 {name=l278 lab=vdd}
T {settle switch, complementary, early group: the nfet charges the 8 pf at slow_cold, where the pfet passes vcm only in deep subthreshold; the pfet's well on vdd so that its junction on vcmf cancels the nfet's} 1210 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 4780 0 0 {name=CF1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 4750 0 1 {name=l279 lab=vcmf}
C {lab_pin.sym} 1560 4810 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4560 0 0 {name=MF3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 4590 0 1 {name=l281 lab=vf_n1}
C {lab_pin.sym} 1540 4560 0 0 {name=l282 lab=vf_n1}
C {lab_pin.sym} 1580 4530 0 1 {name=l283 lab=vf_m2}
C {lab_pin.sym} 1580 4560 0 1 {name=l284 lab=vf_m2}
C {sky130_fd_pr/pfet_01v8.sym} 300 4780 0 0 {name=MF4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4810 0 1 {name=l285 lab=vcmf}
C {lab_pin.sym} 280 4780 0 0 {name=l286 lab=vcmf}
C {lab_pin.sym} 320 4750 0 1 {name=l287 lab=vf_m2}
C {lab_pin.sym} 320 4780 0 1 {name=l288 lab=vf_m2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 5000 0 0 {name=CF2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 4970 0 1 {name=l289 lab=vcmf}
C {lab_pin.sym} 300 5030 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 5000 0 0 {name=CF3 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 4970 0 1 {name=l291 lab=vcmf}
C {lab_pin.sym} 720 5030 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5220 0 0 {name=MV1A W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5190 0 1 {name=l293 lab=vb}
C {lab_pin.sym} 280 5220 0 0 {name=l294 lab=vb}
C {lab_pin.sym} 320 5250 0 1 {name=l295 lab=mv1_1}
C {lab_pin.sym} 320 5220 0 1 {name=l296 lab=vss}
T {sink diode, strong inversion} 370 5170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5220 0 0 {name=MV1B W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5190 0 1 {name=l297 lab=mv1_1}
C {lab_pin.sym} 700 5220 0 0 {name=l298 lab=vb}
C {lab_pin.sym} 740 5250 0 1 {name=l299 lab=mv1_2}
C {lab_pin.sym} 740 5220 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5220 0 0 {name=MV1C W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5190 0 1 {name=l301 lab=mv1_2}
C {lab_pin.sym} 1120 5220 0 0 {name=l302 lab=vb}
C {lab_pin.sym} 1160 5250 0 1 {name=l303 lab=mv1_3}
C {lab_pin.sym} 1160 5220 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5220 0 0 {name=MV1D W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5190 0 1 {name=l305 lab=mv1_3}
C {lab_pin.sym} 1540 5220 0 0 {name=l306 lab=vb}
C {lab_pin.sym} 1580 5250 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1580 5220 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5440 0 0 {name=MV2A W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5410 0 1 {name=l309 lab=vcm}
C {lab_pin.sym} 280 5440 0 0 {name=l310 lab=vb}
C {lab_pin.sym} 320 5470 0 1 {name=l311 lab=mv2_1}
C {lab_pin.sym} 320 5440 0 1 {name=l312 lab=vss}
T {vcm sink, 50 nA} 370 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5440 0 0 {name=MV2B W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5410 0 1 {name=l313 lab=mv2_1}
C {lab_pin.sym} 700 5440 0 0 {name=l314 lab=vb}
C {lab_pin.sym} 740 5470 0 1 {name=l315 lab=mv2_2}
C {lab_pin.sym} 740 5440 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 5440 0 0 {name=MV2C W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5410 0 1 {name=l317 lab=mv2_2}
C {lab_pin.sym} 1120 5440 0 0 {name=l318 lab=vb}
C {lab_pin.sym} 1160 5470 0 1 {name=l319 lab=mv2_3}
C {lab_pin.sym} 1160 5440 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5440 0 0 {name=MV2D W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5410 0 1 {name=l321 lab=mv2_3}
C {lab_pin.sym} 1540 5440 0 0 {name=l322 lab=vb}
C {lab_pin.sym} 1580 5470 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1580 5440 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 5660 0 0 {name=MFSN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5630 0 1 {name=lMFSNt lab=vcmf}
C {lab_pin.sym} 280 5660 0 0 {name=lMFSNg lab=settle_n}
C {lab_pin.sym} 320 5660 0 1 {name=lMFSNb lab=vss}
C {lab_pin.sym} 320 5690 0 1 {name=lMFSNu lab=vcm}
T {its nfet, drain equal to the pfet's} 370 5610 0 0 0.2 0.2 {}
T {settle control: the early group follows rst_n, the in switch opens later} 300 5840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 5920 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5890 0 1 {name=lMEPt lab=vdd}
C {lab_pin.sym} 280 5920 0 0 {name=lMEPg lab=rst_n}
C {lab_pin.sym} 320 5920 0 1 {name=lMEPb lab=vdd}
C {lab_pin.sym} 320 5950 0 1 {name=lMEPu lab=settle_n}
T {inverter} 370 5870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5920 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5890 0 1 {name=lMENt lab=settle_n}
C {lab_pin.sym} 700 5920 0 0 {name=lMENg lab=rst_n}
C {lab_pin.sym} 740 5920 0 1 {name=lMENb lab=vss}
C {lab_pin.sym} 740 5950 0 1 {name=lMENu lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 5920 0 0 {name=MOP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 5890 0 1 {name=lMOPt lab=voff}
C {lab_pin.sym} 1120 5920 0 0 {name=lMOPg lab=settle_n}
C {lab_pin.sym} 1160 5920 0 1 {name=lMOPb lab=vdd}
C {lab_pin.sym} 1160 5950 0 1 {name=lMOPu lab=settle_p}
T {pull-up on the off level} 1210 5870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5920 0 0 {name=MON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 5890 0 1 {name=lMONt lab=settle_p}
C {lab_pin.sym} 1540 5920 0 0 {name=lMONg lab=settle_n}
C {lab_pin.sym} 1580 5920 0 1 {name=lMONb lab=vss}
C {lab_pin.sym} 1580 5950 0 1 {name=lMONu lab=vss}
T {off level of the pfet switches, below vdd so that their drains see no gate-induced leakage} 300 6060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 6140 0 0 {name=MVOF W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 6110 0 1 {name=lMVOFt lab=vdd}
C {lab_pin.sym} 280 6140 0 0 {name=lMVOFg lab=voff}
C {lab_pin.sym} 320 6140 0 1 {name=lMVOFb lab=vdd}
C {lab_pin.sym} 320 6170 0 1 {name=lMVOFu lab=voff}
T {low-vt diode at the sink's current, 0.19 to 0.37 v over the corners: a pfet_01v8 drops 0.65 to 0.8 v at 25 na} 370 6090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 6140 0 0 {name=COF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 6110 0 1 {name=lCOFt lab=vdd}
C {lab_pin.sym} 720 6170 0 1 {name=lCOFb lab=voff}
T {1 pf to vdd holds voff through the release edge} 790 6090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 6140 0 0 {name=MOF1 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6110 0 1 {name=lMOF1t lab=voff}
C {lab_pin.sym} 1120 6140 0 0 {name=lMOF1g lab=vb}
C {lab_pin.sym} 1160 6140 0 1 {name=lMOF1b lab=vss}
C {lab_pin.sym} 1160 6170 0 1 {name=lMOF1u lab=of_1}
T {sink, 8 in series off the vcm sink's gate: 200 / 8 na} 1210 6090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 6140 0 0 {name=MOF2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6110 0 1 {name=lMOF2t lab=of_1}
C {lab_pin.sym} 1540 6140 0 0 {name=lMOF2g lab=vb}
C {lab_pin.sym} 1580 6140 0 1 {name=lMOF2b lab=vss}
C {lab_pin.sym} 1580 6170 0 1 {name=lMOF2u lab=of_2}
C {sky130_fd_pr/nfet_01v8.sym} 300 6360 0 0 {name=MOF3 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6330 0 1 {name=lMOF3t lab=of_2}
C {lab_pin.sym} 280 6360 0 0 {name=lMOF3g lab=vb}
C {lab_pin.sym} 320 6360 0 1 {name=lMOF3b lab=vss}
C {lab_pin.sym} 320 6390 0 1 {name=lMOF3u lab=of_3}
C {sky130_fd_pr/nfet_01v8.sym} 720 6360 0 0 {name=MOF4 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6330 0 1 {name=lMOF4t lab=of_3}
C {lab_pin.sym} 700 6360 0 0 {name=lMOF4g lab=vb}
C {lab_pin.sym} 740 6360 0 1 {name=lMOF4b lab=vss}
C {lab_pin.sym} 740 6390 0 1 {name=lMOF4u lab=of_4}
C {sky130_fd_pr/nfet_01v8.sym} 1140 6360 0 0 {name=MOF5 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6330 0 1 {name=lMOF5t lab=of_4}
C {lab_pin.sym} 1120 6360 0 0 {name=lMOF5g lab=vb}
C {lab_pin.sym} 1160 6360 0 1 {name=lMOF5b lab=vss}
C {lab_pin.sym} 1160 6390 0 1 {name=lMOF5u lab=of_5}
C {sky130_fd_pr/nfet_01v8.sym} 1560 6360 0 0 {name=MOF6 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6330 0 1 {name=lMOF6t lab=of_5}
C {lab_pin.sym} 1540 6360 0 0 {name=lMOF6g lab=vb}
C {lab_pin.sym} 1580 6360 0 1 {name=lMOF6b lab=vss}
C {lab_pin.sym} 1580 6390 0 1 {name=lMOF6u lab=of_6}
C {sky130_fd_pr/nfet_01v8.sym} 300 6580 0 0 {name=MOF7 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6550 0 1 {name=lMOF7t lab=of_6}
C {lab_pin.sym} 280 6580 0 0 {name=lMOF7g lab=vb}
C {lab_pin.sym} 320 6580 0 1 {name=lMOF7b lab=vss}
C {lab_pin.sym} 320 6610 0 1 {name=lMOF7u lab=of_7}
C {sky130_fd_pr/nfet_01v8.sym} 720 6580 0 0 {name=MOF8 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6550 0 1 {name=lMOF8t lab=of_7}
C {lab_pin.sym} 700 6580 0 0 {name=lMOF8g lab=vb}
C {lab_pin.sym} 740 6580 0 1 {name=lMOF8b lab=vss}
C {lab_pin.sym} 740 6610 0 1 {name=lMOF8u lab=vss}
T {in switch delay: a mirrored current charges a mim cap from the release on} 300 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 6800 0 0 {name=MDL1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6770 0 1 {name=lMDL1t lab=vdd}
C {lab_pin.sym} 280 6800 0 0 {name=lMDL1g lab=iref}
C {lab_pin.sym} 320 6800 0 1 {name=lMDL1b lab=vdd}
C {lab_pin.sym} 320 6830 0 1 {name=lMDL1u lab=dl_1}
T {four reference fingers in series: about 1 na} 370 6750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 6800 0 0 {name=MDL2 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6770 0 1 {name=lMDL2t lab=dl_1}
C {lab_pin.sym} 700 6800 0 0 {name=lMDL2g lab=iref}
C {lab_pin.sym} 740 6800 0 1 {name=lMDL2b lab=vdd}
C {lab_pin.sym} 740 6830 0 1 {name=lMDL2u lab=dl_2}
C {sky130_fd_pr/pfet_01v8.sym} 1140 6800 0 0 {name=MDL3 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6770 0 1 {name=lMDL3t lab=dl_2}
C {lab_pin.sym} 1120 6800 0 0 {name=lMDL3g lab=iref}
C {lab_pin.sym} 1160 6800 0 1 {name=lMDL3b lab=vdd}
C {lab_pin.sym} 1160 6830 0 1 {name=lMDL3u lab=dl_3}
C {sky130_fd_pr/pfet_01v8.sym} 1560 6800 0 0 {name=MDL4 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6770 0 1 {name=lMDL4t lab=dl_3}
C {lab_pin.sym} 1540 6800 0 0 {name=lMDL4g lab=iref}
C {lab_pin.sym} 1580 6800 0 1 {name=lMDL4b lab=vdd}
C {lab_pin.sym} 1580 6830 0 1 {name=lMDL4u lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 300 7020 0 0 {name=MDR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6990 0 1 {name=lMDRt lab=ramp}
C {lab_pin.sym} 280 7020 0 0 {name=lMDRg lab=settle_n}
C {lab_pin.sym} 320 7020 0 1 {name=lMDRb lab=vss}
C {lab_pin.sym} 320 7050 0 1 {name=lMDRu lab=vss}
T {discharge in reset} 370 6970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 7020 0 0 {name=CDL model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 6990 0 1 {name=lCDLt lab=ramp}
C {lab_pin.sym} 720 7050 0 1 {name=lCDLb lab=vss}
T {sets the in switch's delay with the ramp current and the trip point} 790 6970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 7020 0 0 {name=MT1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6990 0 1 {name=lMT1Pt lab=vdd}
C {lab_pin.sym} 1120 7020 0 0 {name=lMT1Pg lab=ramp}
C {lab_pin.sym} 1160 7020 0 1 {name=lMT1Pb lab=vdd}
C {lab_pin.sym} 1160 7050 0 1 {name=lMT1Pu lab=dl_a}
T {long devices keep the crossbar current of the slow input small} 1210 6970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 7020 0 0 {name=MT1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 6990 0 1 {name=lMT1Nt lab=dl_a}
C {lab_pin.sym} 1540 7020 0 0 {name=lMT1Ng lab=ramp}
C {lab_pin.sym} 1580 7020 0 1 {name=lMT1Nb lab=vss}
C {lab_pin.sym} 1580 7050 0 1 {name=lMT1Nu lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 7240 0 0 {name=MT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 7210 0 1 {name=lMT2Pt lab=vdd}
C {lab_pin.sym} 280 7240 0 0 {name=lMT2Pg lab=dl_a}
C {lab_pin.sym} 320 7240 0 1 {name=lMT2Pb lab=vdd}
C {lab_pin.sym} 320 7270 0 1 {name=lMT2Pu lab=dl_b}
T {edge restored} 370 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 7240 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 7210 0 1 {name=lMT2Nt lab=dl_b}
C {lab_pin.sym} 700 7240 0 0 {name=lMT2Ng lab=dl_a}
C {lab_pin.sym} 740 7240 0 1 {name=lMT2Nb lab=vss}
C {lab_pin.sym} 740 7270 0 1 {name=lMT2Nu lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 7240 0 0 {name=MT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 7210 0 1 {name=lMT3Pt lab=vdd}
C {lab_pin.sym} 1120 7240 0 0 {name=lMT3Pg lab=dl_b}
C {lab_pin.sym} 1160 7240 0 1 {name=lMT3Pb lab=vdd}
C {lab_pin.sym} 1160 7270 0 1 {name=lMT3Pu lab=settle_in_n}
C {sky130_fd_pr/nfet_01v8.sym} 1560 7240 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 7210 0 1 {name=lMT3Nt lab=settle_in_n}
C {lab_pin.sym} 1540 7240 0 0 {name=lMT3Ng lab=dl_b}
C {lab_pin.sym} 1580 7240 0 1 {name=lMT3Nb lab=vss}
C {lab_pin.sym} 1580 7270 0 1 {name=lMT3Nu lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 7460 0 0 {name=MT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 7430 0 1 {name=lMT4Pt lab=voff}
C {lab_pin.sym} 280 7460 0 0 {name=lMT4Pg lab=settle_in_n}
C {lab_pin.sym} 320 7460 0 1 {name=lMT4Pb lab=vdd}
C {lab_pin.sym} 320 7490 0 1 {name=lMT4Pu lab=settle_in_p}
T {pull-up on the off level} 370 7410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 7460 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 7430 0 1 {name=lMT4Nt lab=settle_in_p}
C {lab_pin.sym} 700 7460 0 0 {name=lMT4Ng lab=settle_in_n}
C {lab_pin.sym} 740 7460 0 1 {name=lMT4Nb lab=vss}
C {lab_pin.sym} 740 7490 0 1 {name=lMT4Nu lab=vss}
