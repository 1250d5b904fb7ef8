* dapple-band settle under tone: power-up from zero with a tone at the pin from t = 0, analog path with the controller at rest
.include $ROOT/benches/rest.spice

* the case: peak level at the pin in mV and the tone's phase at t = 0 in
* degrees. The f0 code is the one that rest.spice sets, and the .ac below
* finds its f0.
.param level_mv = 25
.param phase = 0
.csparam level_mv = {level_mv}
.csparam code = {code}
.csparam phase = {phase}
.csparam supply = {vdd}

* tone from t = 0 to tone_end, past the release sequence, then probes of ten
* periods that start at 0.1 s and end at 0.99 s
.param tone_end = 40m
.csparam tone_end = {tone_end}
VAC sound tone dc 0 ac 1
BSIG tone 0 v = v(envelope) * v(carrier)
VCAR carrier 0 dc 0 sin(0 1 1k)
VENV envelope 0 dc 0 pwl(0 0 1 0)

* simulation aid, no part of the channel: a breakpoint every period/divisor
* while the tone is on, because ngspice loses charge on the floating gates in
* proportion to its step. Between the probes the step may grow to 1 ms.
* The breakpoints start 5 ms after the supply, as in the settle bench,
* because in reset the switches hold every floating node, and breakpoints
* through the supply ramp cost ngspice 14,000 steps and 13 minutes of Newton
* iterations at slow in the first 2 ms.
* trtol is ngspice's own. At tt a run at trtol 40 took the same steps, so the
* breakpoints alone set the step, at about a quarter of their spacing.
.param divisor = 128
.param trtol = 7
.csparam divisor = {divisor}
.csparam trtol = {trtol}
VT0 t0 0 pulse(0 1 0 1u 1u 1u 4u 1)
VT1 t1 0 pulse(0 1 0 1u 1u 1u 4u 1)
VT2 t2 0 pulse(0 1 0 1u 1u 1u 4u 1)

.control
set wr_singlescale
option trtol = $&trtol

* operating level of out, rst_n high and the supply settled
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
op
let vcm_level = v(xdut.vcm)
if vcm_level > v(vdd) - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
let out_op = v(out)
let pre_op = v(xdut.pre)
echo "out_op_v = $&out_op"
echo "pre_op_v = $&pre_op"
echo "supply_v = $&supply"
echo "level_mv = $&level_mv"
echo "code = $&code"
echo "phase_deg = $&phase"

* centre frequency, settled gain and the microphone divider at f0
ac dec 200 50 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
meas ac gain_peak find gain at=fpeak
let divider = mag(v(in) / v(sound))
meas ac kin find divider at=fpeak
let gain_ac = 20 * log10(gain_peak)
let fsig = fpeak
let amplitude = level_mv / 1000 / kin
echo "fsig_hz = $&fsig"
echo "gain_ac_db = $&gain_ac"

* tone windows and their breakpoints, in periods of f0
let period = 1 / fsig
let tsample = period / 32
let probe = 10 * period
let edge = 50u
let tick = 4 * period / divisor
let quarter = tick / 4
let p1 = 0.1
let p2 = 0.99 - probe
let tstop = 1 + 3 * period
let ticks_from = 5m
let ticks0 = ceil((tone_end + edge - ticks_from) / tick) + 1
let ticks = ceil((probe + edge) / tick) + 1
let t0a = tone_end
let t0b = tone_end + edge
let p1a = p1 + edge
let p1b = p1 + probe
let p1c = p1b + edge
let p2a = p2 + edge
let p2b = p2 + probe
let p2c = p2b + edge
let tone_time = tone_end + 2 * probe
set tone_time = "$&tone_time"

* power-up from zero with uic: supply and reference ramp in 1 ms, rst_n low
* for 10 ms, the tone at the pin throughout
alter @vdd[pwl] = [ 0 0 1m $&supply 10 $&supply ]
alter @iref[pwl] = [ 0 0 1m 100n 10 100n ]
alter @vrst[pwl] = [ 0 0 10m 0 10.000001m $&supply 10 $&supply ]
alter @vcar[sin] = [ 0 $&amplitude $&fsig 0 0 $&phase ]
alter @venv[pwl] = [ 0 1 $&t0a 1 $&t0b 0 $&p1 0 $&p1a 1 $&p1b 1 $&p1c 0 $&p2 0 $&p2a 1 $&p2b 1 $&p2c 0 10 0 ]
alter @vt0[pulse] = [ 0 1 $&ticks_from $&quarter $&quarter $&quarter $&tick $&ticks0 ]
alter @vt1[pulse] = [ 0 1 $&p1 $&quarter $&quarter $&quarter $&tick $&ticks ]
alter @vt2[pulse] = [ 0 1 $&p2 $&quarter $&quarter $&quarter $&tick $&ticks ]

set nodes = ( in out envelope xdut.pre xdut.x xdut.xf.xo2_g1 xdut.xf.xo2_g2 xdut.xf.xo1_g1 xdut.xf.xo1_g2 xdut.xf.xo3_g1 xdut.xf.xo3_g2 xdut.lp xdut.vcm xdut.vcmf rst_n xdut.settle_p xdut.settle_n xdut.settle_in_p xdut.settle_in_n )
save $nodes
tran $&tsample $&tstop 0 1m uic
let tran_points = length(time)
let tone_points = mean(v(envelope) gt 0.5) * tran_points
let tone_step_us = 1e6 * $tone_time / tone_points
echo "tran_points = $&tran_points"
echo "tone_step_us = $&tone_step_us"
linearize $nodes
wrdata settle_tone.txt $nodes
.endc
.end
