* channel with microphone, reference, static code, clock and reset
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/mic.spice

VDD vdd 0 {vdd}
IREF iref 0 100n

* static code 3'b011
VC0 code0_s 0 {vdd}
VC1 code1_s 0 {vdd}
VC2 code2_s 0 0
RC0 code0_s code0 1k
RC1 code1_s code1 1k
RC2 code2_s code2 1k

* clock, reset and key through 1 kohm, with the 1 ns edges of on-chip logic
* reset is released after three clocks and asserted again at texit
* a bench that needs no clock moves clock_from past its end
.param tclk = {1 / 32768}
.param texit = 1
.param clock_from = 0
VCLK clk_s 0 pulse(0 {vdd} {clock_from + tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
RCLK clk_s clk 1k

* simulation aid, no part of the channel: breakpoints at 0.2, 0.5, 0.8 and
* 1.1 ns after each clock edge make ngspice take short steps while the
* flip-flops switch, else it can solve a whole shift in one step and a
* register races through
VBREAK tick 0 pulse(0 1 {clock_from + tclk / 2 + 0.2n} 0.3n 0.3n 0.3n {tclk / 2})
RBREAK tick 0 1k
VRST rst_s 0 dc {vdd} pwl(0 0 {3 * tclk} 0 {3 * tclk + 1n} {vdd} {texit} {vdd} {texit + 1n} 0
+ {texit + 3 * tclk} 0 {texit + 3 * tclk + 1n} {vdd})
RRST rst_s rst_n 1k
RKEY key_s key 1k

XDUT vdd 0 in out iref code0 code1 code2 atest inj test_en sel0 sel1 sel2 sel3 rst_n channel_analog
XCTL vdd 0 clk rst_n key code0 code1 code2 inj test_en sel0 sel1 sel2 sel3 testctl
XMIC in sound 0 mic
CLOAD out 0 2p
CPAD atest 0 10p
.option gmin=1e-15

* rst_n also closes the settle switches, so the .op behind each .ac takes the
* dc value of VRST (normal mode), while a transient starts in reset from the
* pwl; the nodeset steers that .op to the controller's reset state
.nodeset v(test_en)=0 v(sel0)=0 v(sel1)=0 v(sel2)=0 v(sel3)=0

* dc holds and a first guess for the analog path; in a transient each hold
* carries the current of its operating point
.include $ROOT/benches/holds.spice

* KLU runs the clocked transients two to three times faster than the sparse
* solver, and with the holds it finds the same operating point
.option klu
