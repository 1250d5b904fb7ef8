* p+ drain in an n-well, the junction of sky130_fd_pr__diode_pd2nw_05v5
* without its series resistance. On a node that only a pseudo-resistor holds,
* the kit card's rs (a fraction of an ohm) puts an inner node beside the
* anode whose voltage ngspice cannot resolve at femtoamperes, so the anode
* current is lost in rounding and the node's dc level is set by noise of the
* solver. The series resistance plays no part at these currents.
.subckt drain_pd2nw a c area=1 perim=1
D1 a c drain_pd2nw_junction area={area} pj={perim}
.model drain_pd2nw_junction d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_psd_nw_cj*1e-12}
+ mj = 0.34629
+ pb = 0.6587
+ cjsw = {9.88e-011*1e-6*sw_func_psd_nw_cj}
+ mjsw = 0.29781
+ php = 0.7418
+ cta = 0.0012407
+ ctp = 0.00037357
+ tpb = 0.0020386
+ tphp = 0.001246
+ js = 2.1483e-017
+ jsw = 8.04e-016
+ n = 1.3632
+ ik = {4.76e-008/1e-12}
+ ikr = 0
+ bv = {12.69/sw_func_psd_nw_cj}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.05
+ xti = 5.2
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends
