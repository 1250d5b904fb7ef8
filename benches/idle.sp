* dapple-band idle: supply current with the clock running and test mode off
.include $ROOT/benches/fixture.spice
VKEY key_s 0 0
VSIG sound 0 dc 0

.control
* reset is released after three clocks; average over whole clock periods
let tclk = 1 / 32768
let tfrom = 8 * tclk
let tto = 40 * tclk
set tfrom = $&tfrom
set tto = $&tto

* in normal mode every register holds zero after reset and no data moves at
* a clock edge, so the fixture's breakpoint source is stopped. test_en is
* recorded, and a run in which it rises gives no figure.
alter @vbreak[pulse] = [ 0 0 0 1n 1n 1 2 ]
tran 1u $tto 0 2u
* gmin and source stepping can end on a point with vcm outside the supply,
* which is not the channel's: such a run gives no figure
let vcm_level = v(xdut.vcm)[0]
if vcm_level > v(vdd)[0] - 0.4 | vcm_level < 0.2
  echo "false operating point: vcm at $&vcm_level V"
  quit
end
meas tran test_en_max max v(test_en) from=$tfrom to=$tto
meas tran supply avg i(vdd) from=$tfrom to=$tto
* IREF is an ideal 100 nA sink fed from vdd through the bias diode: the
* reference itself is excluded
let idd_ua = 1e6 * (-supply) - 0.1
let total_ua = 1e6 * (-supply)
echo "total_ua = $&total_ua"
echo "test_en_max_v = $&test_en_max"
if test_en_max < 0.5
  echo "idd_ua = $&idd_ua"
else
  echo "idle bench: test mode entered; no figure"
end
.endc
.end
