* dapple-band testmode: key entry, injection at f0 through Cinj, output fundamental against the normal-mode gain at f0
.include $ROOT/benches/fixture.spice
VSIG sound 0 dc 0 ac 1

* key 16'hA5C3 then tap 2'b01 (out), one bit a clock, set on falling edges
VKEY key_s 0 pwl(0 0
+ {3 * tclk} 0 {3 * tclk + 1n} {vdd}
+ {4 * tclk} {vdd} {4 * tclk + 1n} 0
+ {5 * tclk} 0 {5 * tclk + 1n} {vdd}
+ {6 * tclk} {vdd} {6 * tclk + 1n} 0
+ {8 * tclk} 0 {8 * tclk + 1n} {vdd}
+ {9 * tclk} {vdd} {9 * tclk + 1n} 0
+ {10 * tclk} 0 {10 * tclk + 1n} {vdd}
+ {13 * tclk} {vdd} {13 * tclk + 1n} 0
+ {17 * tclk} 0 {17 * tclk + 1n} {vdd}
+ {19 * tclk} {vdd} {19 * tclk + 1n} 0
+ {20 * tclk} 0 {20 * tclk + 1n} {vdd}
+ {21 * tclk} {vdd} {21 * tclk + 1n} 0)

.control
set wr_singlescale

* normal mode: f0 and the gain at f0
ac dec 400 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
meas ac gain_f0 find gain at=fpeak
let gain_normal_db = 20 * log10(gain_f0)
echo "gain_normal_db = $&gain_normal_db"

* the tester clocks at 32 f0 at code 3, so inj lands on the peak
let tclk = 1 / (32 * fpeak)
let finj = fpeak
let tentry = 20.5 * tclk
* the post reads the fourth period after entry, where the band-pass has
* settled: in the CI run of commit b060abf that period read within 0.03% of
* the sixth at every corner, and the third 0.2% low
let tmeasure = tentry + 32 * 3 * tclk
let texit = tmeasure + 32 * tclk
let tstop = texit + 16 * tclk
let tsample = tclk / 8
echo "finj_hz = $&finj"
echo "tclk_s = $&tclk"
echo "tentry_s = $&tentry"
echo "tmeasure_s = $&tmeasure"
echo "texit_s = $&texit"
set tclk = $&tclk
set texit = $&texit
set tstop = $&tstop
set tsample = $&tsample

alterparam tclk = $tclk
alterparam texit = $texit
reset
tran $tsample $tstop 0 $tsample
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)[0]
if vcm_level > v(vdd)[0] - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
linearize v(out) v(xdut.pre) v(atest)
wrdata testmode.txt v(out) v(xdut.pre) v(atest)
.endc
.end
