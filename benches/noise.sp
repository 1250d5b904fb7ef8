* dapple-band noise: output noise from 100 Hz to 10 kHz over the gain at f0
.include $ROOT/benches/rest.spice
VSIG sound 0 dc 0 ac 1

* klu gives wrong noise sums
.option sparse

.control
ac dec 400 200 5k
let gain = mag(v(out) / v(in))
let slope = deriv(gain)
meas ac fpeak when slope=0
meas ac gain_f0 find gain at=fpeak
let through = mag(v(out) / v(sound))
meas ac through_1k find through at=1k
set gain_f0 = $&gain_f0
set through_1k = $&through_1k

noise v(out) vsig dec 40 100 10k

* a failed operating point falls back silently to a transient one, whose
* floating gates are wrong: the gain that .noise used, out over the source at
* 1 kHz (point 40), must agree with the ac run's
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
let noise_through = onoise_spectrum[40] / inoise_spectrum[40]
let agree = noise_through / $through_1k
echo "noise_gain_ratio = $&agree"
set agree = $&agree

setplot noise2
let noise_uv = 1e6 * abs(onoise_total) / $gain_f0
let out_uv = 1e6 * abs(onoise_total)
echo "out_noise_uv = $&out_uv"
if abs($agree - 1) < 0.01
  echo "noise_uv = $&noise_uv"
else
  echo "noise bench: .noise used another operating point; no figure"
end
.endc
.end
