.include $ROOT/spice/drain_diode.spice

.subckt preamp_network vss vcm in x pre inj vdd settle_p settle_n settle_in_p settle_in_n

* input coupling, 100 units in ten groups of ten
XCI0 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI1 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI2 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI3 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI4 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI5 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI6 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI7 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI8 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10
XCI9 in x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10

* feedback, 10 units: gain 20 dB
XCF pre x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=10 m=10

* injection, 1 unit on the summing node
XCJ inj x sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=1 m=1

* dc paths: eight elements across cf, four from in to vcm
XRF1 x cf1 pseudo_res
XRF2 cf1 cf2 pseudo_res
XRF3 cf2 cf3 pseudo_res
XRF4 cf3 pre pseudo_res
XRI1 in cin1 pseudo_res
XRI2 cin1 vcm pseudo_res

* settle switches, complementary: the x switch opens with the floating gates,
* the in switch last, so that it holds in at vcm while the others open
* under a tone. Drains face the floating node and both wells sit on vdd, so
* that the two drain junctions on x and on in leak against each other; those
* junctions are kit diodes (the p+ one without its series resistance, see
* drain_diode.spice), since the mos junction carries no shot noise.
* The mos drain area there is 1e-6 um2, not zero: at zero area and perimeter
* bsim4 falls back to a 1e-14 A saturation current.
XSF x settle_p pre vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=1e-6 as=0.1218 pd=0 ps=1.42 nrd=0.69 nrs=0.69
XSFN x settle_n pre vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=1e-6 as=0.1218 pd=0 ps=1.42 nrd=0.69 nrs=0.69
XDSFP x vdd drain_pd2nw area=0.1218 perim=1.42
XDSFN vss x sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XSI in settle_in_p vcm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=1e-6 as=0.1218 pd=0 ps=1.42 nrd=0.69 nrs=0.69
XSIN in settle_in_n vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=1e-6 as=0.1218 pd=0 ps=1.42 nrd=0.69 nrs=0.69
XDSIP in vdd drain_pd2nw area=0.1218 perim=1.42
XDSIN vss in sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42

* estimated wire loads
CWX x vss 10f
CWP pre vss 20f
.ends

* the loop bench opens the loop between the ota and pre, with this same network
.subckt preamp vdd vss vcm in x pre inj tail ib vcmf settle_p settle_n settle_in_p settle_in_n
XN vss vcm in x pre inj vdd settle_p settle_n settle_in_p settle_in_n preamp_network
XA vdd vss vcmf x pre tail ib preamp_ota
.ends
