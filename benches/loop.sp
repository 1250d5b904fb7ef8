* dapple-band loop: preamplifier loop gain by voltage and current injection at the ota output
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/benches/mic.spice

VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VSIG sound 0 dc 0
XMIC in sound 0 mic

* the preamplifier as in the channel, its loop opened between the ota output and pre
XB vdd 0 iref code0 code1 code2 0 vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf vdd bias
XN 0 vcm in x pre inj vdd vdd preamp_network
XA vdd 0 vcmf x drive tailp ibp preamp_ota

* injection: series voltage, then shunt current
VINJ pre drive dc 0 ac 0
IINJ 0 pre dc 0 ac 0

* real load on pre
XF vdd 0 vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 biquad
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XM vdd 0 pre out lp vcm 0 0 0 0 0 mux test_mux
XS vdd 0 mux atest isf sf_buffer
CLOAD out 0 2p
CPAD atest 0 10p
CWV vcm 0 50f
CWF vcmf 0 30f
CWJ inj 0 20f
CWM mux 0 20f
.option gmin=1e-15
* the sparse solver loses the operating point of the pseudo-resistor nodes,
* whose conductances are ten decades below the rest of the matrix
.option klu

* a first guess for the operating point only, as in rest.spice
.nodeset v(vcm)=0.75 v(vcmf)=0.75

.control
* t = (tv ti - 1) / (tv + ti + 2)
alter @vinj[acmag] = 1
ac dec 40 10 100meg
let tv = -v(drive) / v(pre)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj) / (1 - i(vinj))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 * cph(loop) / pi
let low_gain_db = db(loop[0])
meas ac fcross when loop_mag=1 fall=1
meas ac phase_cross find loop_phase at=fcross
let pm_deg = 180 + phase_cross
let ugf_khz = fcross / 1000
echo "loop_dc_db = $&low_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
