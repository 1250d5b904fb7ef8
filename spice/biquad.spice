.subckt biquad vdd vss vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n

* band-pass core: G1 = G2 / 1.5, G2 = G3; settle_p low and settle_n high close
* the floating-gate settle switches
XO1 vdd vss pre out out tail1 ib1 settle_p settle_n bump_ota
XO2 vdd vss out vcm lp tail2 ib2 settle_p settle_n bump_ota
XO3 vdd vss vcm lp out tail3 ib3 settle_p settle_n bump_ota

* integrating capacitors, 1 pF plates: C2 21 pF; C1 20 units plus the 2 pF
* load, one unit above C2, brings f0 back to 0.99 kHz after the drawn gate
* lines (each beside its own input) raised it 2 %
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=20 m=20
XC2 lp vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=21 m=21

* estimated wire loads
CWO out vss 30f
CWL lp vss 20f
.ends
