* dapple-band loop: preamplifier loop gain by voltage and current injection at the ota output
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/benches/mic.spice

* the analog path of the channel with the preamplifier's loop opened between
* the ota output (drive) and pre; instance names as in channel_analog, so
* that the holds of the other benches reach the same nodes
.subckt preamp_open vdd vss vcm in x pre inj tail ib vcmf drive settle_p settle_n settle_in_p settle_in_n
XN vss vcm in x pre inj vdd settle_p settle_n settle_in_p settle_in_n preamp_network
XA vdd vss vcmf x drive tail ib preamp_ota
.ends

.subckt loop_path vdd vss in out iref code0 code1 code2 atest inj
XB vdd vss iref code0 code1 code2 vss vcm inj tailp ibp tail1 tail2 tail3 ib1 ib2 ib3 isf vcmf vdd settle_p settle_n settle_in_p settle_in_n bias
XP vdd vss vcm in x pre inj tailp ibp vcmf drive settle_p settle_n settle_in_p settle_in_n preamp_open
XF vdd vss vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n biquad
XM vdd vss pre out lp vcm vss vss vss vss vss mux test_mux
XS vdd vss mux atest isf sf_buffer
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

VDD vdd 0 {vdd}
IREF iref 0 100n
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 0
VSIG sound 0 dc 0
XMIC in sound 0 mic
XDUT vdd 0 in out iref code0 code1 code2 atest inj loop_path
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

* injection: series voltage, then shunt current
VINJ xdut.pre xdut.drive dc 0 ac 0
IINJ 0 xdut.pre dc 0 ac 0

.include $ROOT/benches/holds.spice
.option sparse

.control
* t = (tv ti - 1) / (tv + ti + 2)
alter @vinj[acmag] = 1
ac dec 40 10 100meg
let tv = -v(xdut.drive) / v(xdut.pre)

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
