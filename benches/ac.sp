* dapple-band ac: centre frequency, gain at f0, q, biquad peak and tail headroom
.include $ROOT/benches/rest.spice
VSIG sound 0 dc 0 ac 1

.control
op
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)
if vcm_level > v(vdd) - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end

let vsd_tailp = v(vdd) - v(xdut.tailp)
let vsd_tail1 = v(vdd) - v(xdut.tail1)
let vsd_tail2 = v(vdd) - v(xdut.tail2)
let vsd_tail3 = v(vdd) - v(xdut.tail3)
let vcm = v(xdut.vcm)
echo "vcm_v = $&vcm"
echo "vsd_tailp_v = $&vsd_tailp"
echo "vsd_tail1_v = $&vsd_tail1"
echo "vsd_tail2_v = $&vsd_tail2"
echo "vsd_tail3_v = $&vsd_tail3"

* from 20 Hz, so that code 0's lower band edge (near 0.16 kHz) lies in the
* sweep. Starting a whole decade below 200 Hz keeps the earlier points.
ac dec 400 20 5k
let gain = mag(v(out) / v(in))
let gain_db_curve = db(v(out) / v(in))
wrdata ac_response.txt gain_db_curve
let peak = vecmax(gain)
let slope = deriv(gain)
meas ac fpeak when slope=0
let gain_f0 = 20 * log10(peak)

* biquad alone, out over pre
let core = mag(v(out) / v(xdut.pre))
let core_peak = vecmax(core)
let core_norm = core / core_peak
meas ac flow when core_norm=0.70711 rise=1
meas ac fhigh when core_norm=0.70711 fall=1
let q = fpeak / (fhigh - flow)
let core_db = 20 * log10(core_peak)
let f0_khz = fpeak / 1000

echo "f0_khz = $&f0_khz"
echo "gain_db = $&gain_f0"
echo "q = $&q"
echo "biquad_peak_db = $&core_db"

.endc
.end
