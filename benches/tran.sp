* dapple-band tran: 25 mV peak at f0 with the clock running and 40 mV peak with it stopped, from the operating point
.include $ROOT/benches/fixture.spice
VKEY key_s 0 0
VSIG sound 0 dc 0 ac 1 sin(0 0 1k)

* largest step as a fraction of the period: ngspice loses charge on the
* floating gates in proportion to its step, which moves out's level, but
* with that drift taken out by the post the THD at period/256 reads within
* 2% of period/1024
.param divisor = 256
.csparam divisor = {divisor}
.csparam supply = {vdd}
.csparam tclk = {tclk}

.control
set wr_singlescale

* centre frequency and the microphone divider at f0
ac dec 400 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
let divider = mag(v(in) / v(sound))
meas ac kin find divider at=fpeak
let fsig = fpeak
let tstep = 1 / (divisor * fpeak)
* The fixture holds rst_n low for three clocks, and a tone present when the
* settle switches open is stored on the floating gates (at tt it doubled the
* THD read here), so each tone starts 0.2 ms after the release. The record
* runs ten periods and the post reads the last four, where out has settled.
let tstart = 0.2m
let tstop = tstart + 10 / fpeak
let amp25 = 0.025 / kin
let amp40 = 0.040 / kin
* the clock runs from half a clock before the post's window of four periods,
* because every clock costs a second or more of cell transistors
let tclock = tclk * (floor((tstop - 4 / fpeak) / tclk) - 0.5)
let pulse_width = tclk / 2 - 1n
echo "fsig_hz = $&fsig"
* reset drops the vectors of the ac plot: keep them as variables
set fsig = $&fsig
set tstep = $&tstep
set tstart = $&tstart
set tstop = $&tstop
set amp25 = $&amp25
set amp40 = $&amp40
set supply = $&supply
set tclk = $&tclk
set tclock = $&tclock
set pulse_width = $&pulse_width

* 25 mV peak at the pin, clock running through the post's window
* In normal mode every register holds zero and no data moves at a clock edge,
* so no race can corrupt a state, and the fixture's breakpoint sources are
* stopped. test_en is recorded, and a run in which it rises gives no figure.
alter @vbreak1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vbreak2[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vbreak3[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vclk[pulse] = [ 0 $supply $tclock 1n 1n $pulse_width $tclk ]
alter @vsig[sin] = [ 0 $amp25 $fsig $tstart ]
tran $tstep $tstop 0 $tstep
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)[0]
if vcm_level > v(vdd)[0] - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
linearize v(in) v(out) v(test_en) v(clk)
wrdata tran25.txt v(in) v(out) v(test_en) v(clk)

* 40 mV peak at the pin, with the clock stopped: in normal mode the
* controller reaches the analog path only through its static outputs, and
* every clock costs a second or more of cell transistors (reset undoes alter)
reset
alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vbreak1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vbreak2[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vbreak3[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vsig[sin] = [ 0 $amp40 $fsig $tstart ]
tran $tstep $tstop 0 $tstep
linearize v(in) v(out) v(test_en)
wrdata tran40.txt v(in) v(out) v(test_en)
.endc
.end
