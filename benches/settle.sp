* dapple-band settle: power-up from zero and recovery from a 100 mV burst, analog path with the controller at rest
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

.param tramp = 1m
.param treset = 10m

* supply and reference ramp from zero, the dc values serve the operating point
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
IREF iref 0 dc 100n pwl(0 0 {tramp} 100n)

* static code 3'b011
RC0 vdd code0 1k
RC1 vdd code1 1k
RC2 0 code2 1k

* controller at rest, as in rest.spice
RTE test_en 0 3k
RS0 sel0 0 3k
RS1 sel1 0 3k
RS2 sel2 0 3k
RS3 sel3 0 3k
CJD inj 0 3f

* rst_n held low for the first 10 ms, with a 1 ns edge through 1 kohm
VRST rst_s 0 dc {vdd} pwl(0 0 {treset} 0 {treset + 1n} {vdd} 100 {vdd} 101 {vdd})
RRST rst_s rst_n 1k

* tone at the pin: the control section sets its frequency and its envelope
VAC sound tone dc 0 ac 1
BSIG tone 0 v = v(envelope) * v(carrier)
VCAR carrier 0 dc 0 sin(0 1 1k)
VENV envelope 0 dc 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)

XDUT vdd 0 in out iref code0 code1 code2 atest inj test_en sel0 sel1 sel2 sel3 rst_n channel_analog
XMIC in sound 0 mic
* n-well leakage of each floating-gate pair's middle node, an estimate for a
* 1.3 x 3.5 um well; the biquad's netlists leave these diodes out
XDW11 0 xdut.xf.xo1_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW12 0 xdut.xf.xo1_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW21 0 xdut.xf.xo2_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW22 0 xdut.xf.xo2_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW31 0 xdut.xf.xo3_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDW32 0 xdut.xf.xo3_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

* the sparse solver loses the operating point of the pseudo-resistor nodes,
* whose conductances are ten decades below the rest of the matrix
.option klu

.control
set wr_singlescale

* operating level of out, rst_n high and the supply settled
op
let out_op = v(out)
echo "out_op_v = $&out_op"
set supply = $&v(vdd)

* centre frequency, settled gain and the microphone divider at f0
ac dec 200 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
meas ac gain_peak find gain at=fpeak
let divider = mag(v(in) / v(sound))
meas ac kin find divider at=fpeak
let gain_ac = 20 * log10(gain_peak)
let fsig = fpeak
let period = 1 / fsig
let amp25 = 0.025 / kin
let amp100 = 0.100 / kin
let burst_start = floor(2.0 * fsig) * period
let burst_end = burst_start + floor(0.02 * fsig) * period
let tstop = burst_end + 0.6
let tstep = period / 32
let tmax = period / 20
echo "fsig_hz = $&fsig"
echo "gain_ac_db = $&gain_ac"
echo "burst_start_s = $&burst_start"
echo "burst_end_s = $&burst_end"
set fsig = $&fsig
set amp25 = $&amp25
set amp100 = $&amp100
set burst_start = $&burst_start
set burst_end = $&burst_end
set tstop = $&tstop
set tstep = $&tstep
set tmax = $&tmax

* charge injection of the settle switches onto pre: from the operating
* point, with the supply settled and no tone, rst_n is low from 0.2 to 1.2 ms
alter @vdd[pwl] = [ 0 $supply 1m $supply ]
alter @iref[pwl] = [ 0 100n 1m 100n ]
alter @vrst[pwl] = [ 0 $supply 0.2m $supply 0.200001m 0 1.2m 0 1.200001m $supply ]
tran 2u 1.8m
meas tran pre_reset avg v(xdut.pre) from=1m to=1.2m
meas tran pre_released avg v(xdut.pre) from=1.4m to=1.8m
let inject_pre_mv = 1000 * (pre_released - pre_reset)
echo "inject_pre_mv = $&inject_pre_mv"

* power-up from zero with uic, 25 mV peak at the pin throughout, and a burst
* of 100 mV peak for 20 ms from about 2 s
alter @vdd[pwl] = [ 0 0 1m $supply ]
alter @iref[pwl] = [ 0 0 1m 100n ]
alter @vrst[pwl] = [ 0 0 10m 0 10.000001m $supply 100 $supply 101 $supply ]
alter @vcar[sin] = [ 0 1 $fsig ]
* variables keep six digits, so the envelope steps take 50 us
let t1 = $burst_start + 50u
let t2 = $burst_end
let t3 = $burst_end + 50u
alter @venv[pwl] = [ 0 $amp25 $burst_start $amp25 $&t1 $amp100 $&t2 $amp100 $&t3 $amp25 100 $amp25 ]
tran $tstep $tstop 0 $tmax uic
linearize v(in) v(out) v(xdut.pre) v(xdut.x) v(xdut.xf.xo2_g1) v(xdut.xf.xo2_g2) v(xdut.xf.xo1_g1) v(xdut.xf.xo1_g2) v(xdut.xf.xo3_g1) v(xdut.xf.xo3_g2) v(xdut.lp) v(xdut.vcm) v(xdut.vcmf) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3)
wrdata settle.txt v(in) v(out) v(xdut.pre) v(xdut.x) v(xdut.xf.xo2_g1) v(xdut.xf.xo2_g2) v(xdut.xf.xo1_g1) v(xdut.xf.xo1_g2) v(xdut.xf.xo3_g1) v(xdut.xf.xo3_g2) v(xdut.lp) v(xdut.vcm) v(xdut.vcmf) v(xdut.tail1) v(xdut.tail2) v(xdut.tail3)
.endc
.end
