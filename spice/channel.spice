* analog path of the channel: bias, preamplifier, biquad, test mux and the
* source follower to the shared pad; the controller drives inj, test_en and sel
.subckt channel_analog vdd vss in out iref code0 code1 code2 atest inj test_en sel0 sel1 sel2 sel3 rst_n

XB vdd vss iref code0 code1 code2 test_en vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf rst_n settle_p settle_n settle_in_p settle_in_n bias
XP vdd vss vcm in x pre inj tailp ibp vcmf settle_p settle_n settle_in_p settle_in_n preamp
XF vdd vss vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n biquad

* test path
XM vdd vss pre out lp vcm sel0 sel1 sel2 sel3 test_en mux test_mux
XS vdd vss mux atest isf sf_buffer

* estimated wire loads
CWV vcm vss 50f
CWF vcmf vss 30f
CWJ inj vss 20f
CWM mux vss 20f
CWB tail1 vss 20f
CWC tail2 vss 20f
CWD tail3 vss 20f
CWSP settle_p vss 40f
CWSN settle_n vss 40f
CWIP settle_in_p vss 10f
CWIN settle_in_n vss 10f
.ends

* the whole channel: analog path and its test controller, the synthesised
* netlist of sky130_fd_sc_hd cells
.subckt channel vdd vss in out iref code0 code1 code2 clk rst_n key atest
XA vdd vss in out iref code0 code1 code2 atest inj test_en sel0 sel1 sel2 sel3 rst_n channel_analog
XL vdd vss clk rst_n key code0 code1 code2 inj test_en sel0 sel1 sel2 sel3 testctl
.ends
