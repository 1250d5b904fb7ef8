* dapple-band tran: 25 mV and 40 mV peak at f0 from the operating point, the controller in normal mode with its clock stopped
.include $ROOT/benches/fixture.spice
VKEY key_s 0 0
VSIG sound 0 dc 0 ac 1 sin(0 0 1k)

* largest step as a fraction of the period: ngspice loses charge on the
* floating gates in proportion to its step, which moves out's level, but
* with that drift taken out by the post the THD at period/256 reads within
* 2% of period/1024
.param divisor = 256
.csparam divisor = {divisor}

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
* early settle switches open is stored on the floating gates (at tt it doubled
* the THD read here), so each tone starts at 0.2 ms, 0.11 ms after rst_n
* rises. The input's own switch opens about 0.6 ms later, under the tone, and
* leaves the tone's value at that instant on the pin. The record runs ten
* periods and the post reads the last four, where out has settled.
let tstart = 0.2m
let tstop = tstart + 10 / fpeak
let amp25 = 0.025 / kin
let amp40 = 0.040 / kin
echo "fsig_hz = $&fsig"
* reset drops the vectors of the ac plot: keep them as variables
set fsig = $&fsig
set tstep = $&tstep
set tstart = $&tstart
set tstop = $&tstop
set amp25 = $&amp25
set amp40 = $&amp40

* In normal mode the controller holds every output static after reset and no
* data moves at a clock edge, so the clock is stopped: in a run at tt with the
* clock through the read window the figures agreed within 1%, and each clock
* costs a second or more of cell transistors. The idle bench runs the clock
* in normal mode. test_en is recorded, and a run in which it rises gives no
* figure.
alterparam clock_from = 1
reset

* 25 mV peak at the pin
alter @vsig[sin] = [ 0 $amp25 $fsig $tstart ]
tran $tstep $tstop 0 $tstep
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)[0]
if vcm_level > v(vdd)[0] - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
linearize v(in) v(out) v(test_en)
wrdata tran25.txt v(in) v(out) v(test_en)

* 40 mV peak at the pin (reset undoes alter)
reset
alter @vsig[sin] = [ 0 $amp40 $fsig $tstart ]
tran $tstep $tstop 0 $tstep
linearize v(in) v(out) v(test_en)
wrdata tran40.txt v(in) v(out) v(test_en)
.endc
.end
