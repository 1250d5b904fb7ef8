* dapple-band unheld: floating gates and middle wells of one bump OTA, switches off and no holds, over 1e6 s
.include $ROOT/spice/drain_diode.spice

VDD vdd 0 {vdd}
VCM vcm 0 {0.43 * vdd}

* nominal code
ITAIL vdd tail 198n
IB vdd ib 100n

* switches closed for the operating point, then off at the bias cell's
* levels from 10 us to 20 us
VSP settle_p 0 pwl(0 0 10u 0 20u {vdd - 0.27})
VSN settle_n 0 pwl(0 {vdd} 10u {vdd} 20u 0)

* out on a source at vcm, not in a loop, so that a drifting gate moves none
* of the inputs it is read against
X1 vdd 0 vcm vcm out tail ib settle_p settle_n bump_ota
VOUT out vcm 0

* n-well leakage of each middle well
XDR1 0 x1.w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6
XDR2 0 x1.w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.6

* settle switch drain junctions
XDG1P x1.g1 vdd drain_pd2nw area=0.1218 perim=1.42
XDG1N 0 x1.g1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDG2P x1.g2 vdd drain_pd2nw area=0.1218 perim=1.42
XDG2N 0 x1.g2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM1P x1.w1 vdd drain_pd2nw area=0.1218 perim=1.42
XDM1N 0 x1.w1 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42
XDM2P x1.w2 vdd drain_pd2nw area=0.1218 perim=1.42
XDM2N 0 x1.w2 sky130_fd_pr__diode_pw2nd_05v5 area=0.1218 perim=1.42

* gmin sits across every junction, and at the channel benches' 1e-15 it
* lifts the gates by 30 mV at tt, so it goes to 1e-21 (1e-18 reads the same).
* The default reltol and abstol stay: reltol=1e-4 or abstol=1e-15 stalls Newton
* at steps of seconds and moves no level at 1e3 s beyond its 0.6 mV scatter.
.option gmin=1e-21

* solver noise on the femtoampere nodes holds the truncation estimate near 3 s
* whatever the drift, so trtol is raised out of the way and tmax bounds the
* step; 100 s, 1e3 s and 1e4 s agree within 0.8 mV at 1e6 s at tt
.option trtol=1e7 method=gear klu

.control
save v(x1.g1) v(x1.g2) v(x1.w1) v(x1.w2) v(vcm) v(tail) v(vdd)
tran 1u 1e6 0 100

let finish = vecmax(time)
if finish < 1e6
  echo "transient stopped at $&finish s"
  quit
end

let level = v(vcm)[0]
foreach node g1 g2 w1 w2
  foreach moment 1 1e3 1e5 1e6
    meas tran found find v(x1.$node) at=$moment
    let offset = 1000 * (found - level)
    echo "{$node}_{$moment}s_mv = $&offset"
  end
end

foreach moment 1 1e6
  meas tran tail_level find v(tail) at=$moment
  let headroom = v(vdd)[0] - tail_level
  echo "vsd_tail_{$moment}s_v = $&headroom"
end
.endc
.end
