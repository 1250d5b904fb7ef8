.subckt preamp_network vss vcm in x pre inj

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

* dc paths
XRF x pre pseudo_res
XRI in vcm pseudo_res

* estimated wire loads
CWX x vss 10f
CWP pre vss 20f
.ends

* the loop bench opens the loop between the ota and pre, with this same network
.subckt preamp vdd vss vcm in x pre inj tail ib vcmf
XN vss vcm in x pre inj preamp_network
XA vdd vss vcmf x pre tail ib preamp_ota
.ends
