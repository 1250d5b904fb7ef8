.subckt preamp_network vss vcm in x pre inj vdd rst_n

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

* settle switches, on while rst_n is low
* the in switch has its well on vcm, so that its junction on in neither
* leaks into in nor loses drive to the body effect at slow_cold
XSF pre rst_n x vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XSI vcm rst_n in vcm sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* estimated wire loads
CWX x vss 10f
CWP pre vss 20f
.ends

* the loop bench opens the loop between the ota and pre, with this same network
.subckt preamp vdd vss vcm in x pre inj tail ib vcmf rst_n
XN vss vcm in x pre inj vdd rst_n preamp_network
XA vdd vss vcmf x pre tail ib preamp_ota
.ends
