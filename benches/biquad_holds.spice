* for the biquad alone, instance xdut on the nets pre, out, lp and vcm
.include $ROOT/spice/drain_diode.spice

* the n-well leakage of each gate pair's middle node, as in the OTA's
* schematic; the biquad's netlists leave these diodes out, so they stand beside the cell.
* Without them the extracted cell's .op also fails at fast and slow_cold.
XDR11 0 xdut.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR12 0 xdut.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR21 0 xdut.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR22 0 xdut.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR31 0 xdut.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR32 0 xdut.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6

* drain junctions of the settle switches on each floating gate and middle
* well, kit diodes of the drawn drain (0.42 x 0.29 um), pfet drain to its
* well on vdd (spice/drain_diode.spice) and nfet drain to the substrate; the
* biquad's netlists leave them out
XDG11P xdut.xo1_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG11N 0 xdut.xo1_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG12P xdut.xo1_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG12N 0 xdut.xo1_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM11P xdut.xo1_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM11N 0 xdut.xo1_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM12P xdut.xo1_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM12N 0 xdut.xo1_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG21P xdut.xo2_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG21N 0 xdut.xo2_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG22P xdut.xo2_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG22N 0 xdut.xo2_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM21P xdut.xo2_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM21N 0 xdut.xo2_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM22P xdut.xo2_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM22N 0 xdut.xo2_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG31P xdut.xo3_g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG31N 0 xdut.xo3_g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG32P xdut.xo3_g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG32N 0 xdut.xo3_g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM31P xdut.xo3_w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM31N 0 xdut.xo3_w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM32P xdut.xo3_w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM32N 0 xdut.xo3_w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
.option gmin=1e-15

* dc holds, as in the channel's benches: below 70 C an element conducts less
* than gmin, which ngspice places across every junction, so gmin on the
* settle switches' reverse-biased junctions would set the gates. Each gate is
* held at its input through 1 ohm and 1e15 H, open at every frequency read.
RH1 xdut.xo1_g1 h1 1
LH1 h1 pre 1e15
RH2 xdut.xo1_g2 h2 1
LH2 h2 out 1e15
RH3 xdut.xo2_g1 h3 1
LH3 h3 out 1e15
RH4 xdut.xo2_g2 h4 1
LH4 h4 vcm 1e15
RH5 xdut.xo3_g1 h5 1
LH5 h5 vcm 1e15
RH6 xdut.xo3_g2 h6 1
LH6 h6 lp 1e15
* and the gate pairs' middle wells
RH7 xdut.xo1_w1 h7 1
LH7 h7 pre 1e15
RH8 xdut.xo1_w2 h8 1
LH8 h8 out 1e15
RH9 xdut.xo2_w1 h9 1
LH9 h9 out 1e15
RH10 xdut.xo2_w2 h10 1
LH10 h10 vcm 1e15
RH11 xdut.xo3_w1 h11 1
LH11 h11 vcm 1e15
RH12 xdut.xo3_w2 h12 1
LH12 h12 lp 1e15
