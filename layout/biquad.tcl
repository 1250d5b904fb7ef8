set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# drawing helpers, all in um

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.4}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between two of li m1 m2 m3 m4 m5
set cuts {li {} m1 mcon m2 via1 m3 via2 m4 via3 m5 via4}
set cut_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
set pad_size {m1 0.38 m2 0.44 m3 0.44 m4 0.44 m5 1.6}
set metals {li m1 m2 m3 m4 m5}

proc stack {x y from to} {
    global cuts cut_size pad_size metals
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
        set upper [lindex $metals $k]
        set lower [lindex $metals [expr {$k - 1}]]
        set cut [dict get $cuts $upper]
        square $cut $x $y [dict get $cut_size $cut]
        set pad [dict get $pad_size $upper]
        if {$cut eq "via4"} { square m4 $x $y 1.6 }
        square $upper $x $y $pad
        if {$lower ne "li"} { square $lower $x $y [expr {$cut eq "via4" ? 1.6 : [dict get $pad_size $lower]}] }
    }
}

proc label_at {net layer x y} {
    square $layer $x $y 0.4
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    port make
}

# device cells from the kit's generators

proc device {name type params} {
    load $name -silent
    set p [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_draw $p
}

proc place {cell x y {orient ""}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc ring_n {x1 y1 x2 y2 {strap 1}} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::nwell_draw
    if {$strap} { ring_strap $x1 $y1 $x2 $y2 }
}

proc ring_p {x1 y1 x2 y2 {strap 1}} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::subconn_guard_draw
    if {$strap} { ring_strap $x1 $y1 $x2 $y2 }
}

# first metal and contacts over a whole guard ring
proc ring_strap {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

proc tap {x y} {
    square mcon $x $y 0.17
    square m1 $x $y 0.38
}

device bump_pair_unit sky130_fd_pr__pfet_01v8 {w 8 l 1 nf 1 guard 0 topc 1 botc 1}
device bump_leg sky130_fd_pr__pfet_01v8 {w 8 l 1 nf 12 guard 0 topc 1 botc 0}
device bump_cascode_p sky130_fd_pr__pfet_01v8 {w 8 l 1 nf 1 guard 0 topc 1 botc 0}
device bump_cascode_n sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
device bump_sink sky130_fd_pr__nfet_01v8 {w 0.84 l 16 nf 6 guard 0 topc 1 botc 0}
device bump_sink_narrow sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 6 guard 0 topc 1 botc 0}
device bump_diode_narrow sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 4 guard 0 topc 1 botc 0}
device bump_mirror_p sky130_fd_pr__pfet_01v8 {w 2.52 l 16 nf 2 guard 0 topc 1 botc 0}
device bump_bias_p sky130_fd_pr__pfet_01v8 {w 0.42 l 16 nf 3 guard 0 topc 1 botc 0}
device bump_gate_pair sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 2 guard 0 topc 1 botc 0}
device bump_settle sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device bump_settle_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}

# The top-plate contacts cover a strip of each plate, not all of it. Magic
# counts metal4 over metal3 as wiring capacitance even where the cap's own top
# plate lies between them, about 40 fF on each integrating unit at full cover.
device bump_att_unit sky130_fd_pr__cap_mim_m3_1 {w 4.4 l 4.4 ccov 25}
device biquad_int_unit sky130_fd_pr__cap_mim_m3_1 {w 22.4 l 22.4 ccov 10}

# string geometry: diffusion centre and bottom of the gate pads, from the cell origin
set strings {
    bump_sink         {nf 6 l 16 dc -0.155 pad 0.425}
    bump_sink_narrow  {nf 6 l 16 dc -0.155 pad 0.215}
    bump_diode_narrow {nf 4 l 16 dc -0.155 pad 0.215}
    bump_mirror_p     {nf 2 l 16 dc -0.18 pad 1.285}
    bump_bias_p       {nf 3 l 16 dc -0.18 pad 0.235}
}

proc half_length {cell} {
    global strings
    set s [dict get $strings $cell]
    return [expr {[dict get $s nf] * ([dict get $s l] + 0.29) / 2.0}]
}

# a row of series devices, its source end at x_end; returns the drain end
proc string_row {cell x_end y} {
    set h [half_length $cell]
    place $cell [expr {$x_end + $h}] $y
    return [expr {$x_end + 2 * $h}]
}

# gate bar over the pads of a string, run out past the drain end
proc string_gate {cell x_end y x_stop} {
    global strings
    set s [dict get $strings $cell]
    set pad [dict get $s pad]
    rect m1 [expr {$x_end + 0.165}] [expr {$y + $pad}] $x_stop [expr {$y + $pad + 0.23}]
}

proc bump_ota {} {
    global strings
    load bump_ota -silent

    # Lines above the small wells and risers up to the attenuators. Each gate
    # runs beside its own input and away from the other gate and its input,
    # because a femtofarad to its own input acts as part of the series units
    # and raises f0 several times as much as a femtofarad to vss lowers it,
    # and one to the other input lowers f0 as much. The settle lines run in the
    # middle, behind the inputs: beside a gate, settle_p put 3.1 fF on g1 and
    # settle_n 1.8 fF on g2, so the release stepped g1 up and g2 down by 2 to
    # 5 mV and out by -66 mV at tt.
    set lines {g2 62.3 inn 63.2 settle_n 64.1 settle_p 65.0 inp 65.9 g1 66.8}
    set conn {inp 116.0 g1 116.9 vss 117.8 g2 118.7 inn 119.6}
    set xa 36.6
    set ya 71.0

    # nfet strings, source ends on the left ring, drains to buses on the right
    set xl 20.0
    set y0 3.0
    set rows {
        bump_sink ib ib
        bump_sink ib ib
        bump_sink f2 ib
        bump_sink f1 ib
        bump_sink f2 ib
        bump_sink f1 ib
        bump_sink f2 ib
        bump_sink f1 ib
        bump_sink_narrow vcp ib
        bump_diode_narrow vcn vcn
    }
    set bus {f1 120.0 f2 120.9 ib 121.8 vcp 122.7 vcn 123.6}
    set k 0
    foreach {cell drain gate} $rows {
        set y [expr {$y0 + 2.6 * $k}]
        set dc [dict get [dict get $strings $cell] dc]
        set xr [string_row $cell $xl $y]
        hwire m1 18.5 $xl [expr {$y + $dc}] 0.3
        string_gate $cell $xl $y [expr {$xr + 0.99}]
        stack $xr [expr {$y + $dc}] m1 m2
        hwire m2 $xr [dict get $bus $drain] [expr {$y + $dc}]
        stack [dict get $bus $drain] [expr {$y + $dc}] m2 m3
        set yg [expr {$y + $dc + 0.75}]
        stack [expr {$xr + 0.8}] $yg m1 m2
        hwire m2 [expr {$xr + 0.8}] [dict get $bus $gate] $yg
        stack [dict get $bus $gate] $yg m2 m3
        incr k
    }

    # folded cascode nfets M7 (a1) and M8 (out), gates on vcn
    foreach {yc src drn_x} {9.0 f1 126.645 19.0 f2 128.0} {
        place bump_cascode_n 126.0 $yc
        set ys [expr {$yc + ($src eq "f1" ? 0.6 : 1.0)}]
        hwire m1 [dict get $bus $src] 125.355 $ys 0.3
        stack [dict get $bus $src] $ys m1 m3
        rect m1 125.8 [expr {$yc + 2.0}] 126.2 [expr {$yc + 2.7}]
        stack 126.0 [expr {$yc + 2.5}] m1 m2
        hwire m2 [dict get $bus vcn] 126.0 [expr {$yc + 2.5}]
        stack [dict get $bus vcn] [expr {$yc + 2.5}] m2 m3
        hwire m1 126.645 $drn_x $yc 0.3
        stack $drn_x $yc m1 m3
    }
    vwire m3 126.645 9.0 30.8
    vwire m3 128.0 0.0 31.7

    # bus spans
    vwire m3 120.0 9.6 52.9
    vwire m3 120.9 [expr {$y0 + 2.6 * 2}] 50.5
    vwire m3 121.8 0.0 [expr {$y0 + 2.6 * 8 + 0.6}]
    vwire m3 122.7 [expr {$y0 + 2.6 * 8}] 29.0
    vwire m3 123.6 [expr {9.0 + 2.5}] 29.9
    ring_p 18.5 1.2 129.5 28.0

    # pfet block on vdd: MB3, MB4, M10, M9 with M11, M12. The wide top mirror
    # rows sit further apart, and M9's gate reaches the a1 line through M10's
    # gate stack on a metal2 riser, clear of the vcp line above.
    set pbus {vcp 72.0 vcn 72.9 a1 73.8 out 74.7}
    set rows {
        bump_bias_p vcp vcp 36.2
        bump_bias_p vcn vcp 38.8
        bump_mirror_p t2 a1 42.4
        bump_mirror_p t1 a1 46.6
    }
    set ends {}
    set gate_y {}
    foreach {cell drain gate y} $rows {
        set s [dict get $strings $cell]
        set dc [dict get $s dc]
        set xr [string_row $cell $xl $y]
        hwire m1 18.5 $xl [expr {$y + $dc}] 0.3
        string_gate $cell $xl $y [expr {$xr + 0.99}]
        set yg [expr {max($y + $dc + 0.75, $y + [dict get $s pad] + 0.115)}]
        stack [expr {$xr + 0.8}] $yg m1 m2
        if {$drain eq "t1"} {
            vwire m2 [expr {$xr + 0.8}] [dict get $gate_y t2] $yg
        } else {
            hwire m2 [expr {$xr + 0.8}] [dict get $pbus $gate] $yg
            stack [dict get $pbus $gate] $yg m2 m3
        }
        dict set gate_y $drain $yg
        if {[dict exists $pbus $drain]} {
            stack $xr [expr {$y + $dc}] m1 m2
            hwire m2 $xr [dict get $pbus $drain] [expr {$y + $dc}]
            stack [dict get $pbus $drain] [expr {$y + $dc}] m2 m3
        }
        dict set ends $drain [list $xr [expr {$y + $dc}]]
    }
    place bump_cascode_p 55.5 44.2
    place bump_cascode_p 58.5 44.2
    lassign [dict get $ends t1] x y
    hwire m1 $x 54.855 $y 0.3
    lassign [dict get $ends t2] x y
    stack $x $y m1 m2
    stack 57.855 $y m1 m2
    hwire m2 $x 57.855 $y
    stack 56.145 46.0 m1 m2
    hwire m2 56.145 [dict get $pbus a1] 46.0
    stack [dict get $pbus a1] 46.0 m2 m3
    stack 59.145 46.9 m1 m2
    hwire m2 59.145 [dict get $pbus out] 46.9
    stack [dict get $pbus out] 46.9 m2 m3
    rect m1 55.02 48.225 60.7 48.455
    stack 60.5 48.5 m1 m2
    hwire m2 60.5 [dict get $pbus vcp] 48.5
    stack [dict get $pbus vcp] 48.5 m2 m3
    ring_n 18.5 34.9 70.3 49.6

    # pfet block buses down to the channel, then across to the nfet block
    foreach {net ych xn} {vcp 29.0 122.7 vcn 29.9 123.6 a1 30.8 126.645 out 31.7 128.0} {
        set xp [dict get $pbus $net]
        vwire m3 $xp $ych 48.5
        stack $xp $ych m2 m3
        hwire m2 $xp $xn $ych
        stack $xn $ych m2 m3
    }

    # tail well: input pair in common centroid over the bump legs M3 and M4
    set ypair 50.5
    set ybump 40.0
    set pattern {A B B A A B B A A B B A}
    set i 0
    foreach side $pattern {
        set x [expr {86.05 + 1.9 * $i}]
        place bump_pair_unit $x $ypair
        set d [expr {$x - 0.645}]
        set s [expr {$x + 0.645}]
        stack $d [expr {$ypair + ($side eq "A" ? 2.4 : 0.0)}] m1 m2
        stack $s [expr {$ypair - 2.4}] m1 m2
        if {$side eq "A"} {
            stack $x [expr {$ypair + 4.395}] m1 m2
        } else {
            stack $x [expr {$ypair - 4.395}] m1 m2
        }
        incr i
    }
    set xlast [expr {86.05 + 1.9 * 11}]
    hwire m2 86.0 [expr {$xlast + 0.2}] [expr {$ypair + 4.395}] 0.44
    hwire m2 85.5 108.5 [expr {$ypair - 4.395}] 0.44
    hwire m2 85.2 120.0 [expr {$ypair + 2.4}]
    hwire m2 85.2 120.9 $ypair
    hwire m2 78.3 108.0 [expr {$ypair - 2.4}]
    stack 120.0 [expr {$ypair + 2.4}] m2 m3
    stack 120.9 $ypair m2 m3

    foreach {xc gate} {88.0 g1 105.0 g2} {
        place bump_leg $xc $ybump
        for {set k 0} {$k <= 12} {incr k} {
            set x [expr {$xc - 7.74 + 1.29 * $k}]
            if {$k % 2} {
                stack $x $ybump m1 m2
            } elseif {$gate eq "g1"} {
                stack $x [expr {$ybump + 2.4}] m1 m2
            } else {
                stack $x [expr {$ybump - 2.4}] m1 m2
            }
        }
        rect m1 [expr {$xc - 7.575}] [expr {$ybump + 4.025}] [expr {$xc + 7.575}] [expr {$ybump + 4.255}]
    }
    hwire m2 80.2 112.9 $ybump
    hwire m2 78.3 96.0 [expr {$ybump + 2.4}]
    hwire m2 97.0 117.8 [expr {$ybump - 2.4}]
    stack 117.8 [expr {$ybump - 2.4}] m2 m3

    # g1 from M3's bar and the pair's top bar, g2 from M4's bar and the bottom bar
    stack 86.5 [expr {$ybump + 4.215}] m1 m3
    stack 86.5 [expr {$ypair + 4.395}] m2 m3
    vwire m3 86.5 [expr {$ybump + 4.215}] [dict get $lines g1]
    stack 100.0 [expr {$ybump + 4.215}] m1 m2
    vwire m2 100.0 [expr {$ybump + 4.215}] [expr {$ypair - 4.395}]
    stack 104.0 [expr {$ypair - 4.395}] m2 m3
    vwire m3 104.0 [expr {$ypair - 4.395}] [dict get $lines g2]

    # tail: both rows and the ring, out on a vertical to the cell's edge
    ring_n 79.0 34.6 114.0 56.0
    foreach y [list [expr {$ybump + 2.4}] [expr {$ypair - 2.4}]] {
        stack 79.0 $y m1 m2
        stack 78.3 $y m2 m3
    }
    vwire m3 78.3 0.0 [expr {$ypair - 2.4}]

    # settle switches: pfets in a well on vdd, nfets in a substrate ring beside
    # it, one switch of each kind on every floating gate and middle well
    set yw 60.0
    set switches {
        bump_settle_n 74.6 w1 inp settle_n
        bump_settle_n 77.4 inp g1 settle_n
        bump_settle 81.2 g1 inp settle_p
        bump_settle 84.0 inp w1 settle_p
        bump_settle 107.0 w2 inn settle_p
        bump_settle 109.8 g2 inn settle_p
        bump_settle_n 113.5 g2 inn settle_n
        bump_settle_n 116.3 inn w2 settle_n
    }
    set taps {}
    set wells {}
    foreach {cell xc left right gate} $switches {
        place $cell $xc $yw
        rect m1 [expr {$xc - 0.335}] [expr {$yw - 0.94}] [expr {$xc - 0.105}] [expr {$yw + 0.03}]
        rect m1 [expr {$xc - 1.2}] [expr {$yw - 0.94}] [expr {$xc - 0.105}] [expr {$yw - 0.56}]
        rect m1 [expr {$xc + 0.105}] [expr {$yw - 0.6}] [expr {$xc + 0.335}] [expr {$yw + 0.03}]
        rect m1 [expr {$xc + 0.105}] [expr {$yw - 0.75}] [expr {$xc + 1.19}] [expr {$yw - 0.56}]
        rect m1 [expr {$xc - 0.19}] [expr {$yw + 0.235}] [expr {$xc + 0.19}] [expr {$yw + 0.94}]
        stack $xc [expr {$yw + 0.75}] m1 m3
        lappend taps $gate $xc [expr {$yw + 0.75}]
        foreach {net x} [list $left [expr {$xc - 1.0}] $right [expr {$xc + 1.0}]] {
            if {$net in {w1 w2}} {
                stack $x [expr {$yw - 0.75}] m1 m2
                vwire m2 $x 58.2 [expr {$yw - 0.75}]
                dict lappend wells $net $x
            } else {
                stack $x [expr {$yw - 0.75}] m1 m3
                lappend taps $net $x [expr {$yw - 0.75}]
            }
        }
    }
    foreach {x1 x2} {79.9 85.3 105.7 111.1} {
        ring_n $x1 [expr {$yw - 1.2}] $x2 [expr {$yw + 1.3}] 0
    }
    foreach x {84.4 107.4} {
        tap $x [expr {$yw - 1.2}]
        vwire m1 $x 57.4 [expr {$yw - 1.2}] 0.38
    }

    # substrate rings to vss: the left one up to a dummy attenuator plate, the
    # right one onto the vss riser
    foreach {x1 x2} {73.3 78.7 112.2 117.6} {
        ring_p $x1 [expr {$yw - 1.2}] $x2 [expr {$yw + 1.3}] 0
    }
    tap 73.3 $yw
    hwire m1 72.1 73.3 $yw 0.38
    stack 72.1 $yw m1 m3
    vwire m3 72.1 $yw $ya
    tap 117.6 60.6
    hwire m1 117.6 117.8 60.6 0.38
    stack 117.8 60.6 m1 m3

    # gate pairs MR1 MR2 on w1 and MR3 MR4 on w2, each well tapped to its bus
    foreach {xc well} {91.0 w1 100.0 w2} {
        place bump_gate_pair $xc $yw
        ring_n [expr {$xc - 2.4}] [expr {$yw - 1.2}] [expr {$xc + 2.4}] [expr {$yw + 1.3}] 0
        rect m1 [expr {$xc - 1.405}] [expr {$yw + 0.0}] [expr {$xc - 0.95}] [expr {$yw + 0.465}]
        rect m1 [expr {$xc + 0.95}] [expr {$yw + 0.0}] [expr {$xc + 1.405}] [expr {$yw + 0.465}]
        rect m1 [expr {$xc - 1.95}] [expr {$yw - 0.39}] [expr {$xc - 1.175}] [expr {$yw + 0.03}]
        rect m1 [expr {$xc + 1.175}] [expr {$yw - 0.39}] [expr {$xc + 1.95}] [expr {$yw + 0.03}]
        stack [expr {$xc - 1.75}] [expr {$yw - 0.18}] m1 m3
        stack [expr {$xc + 1.75}] [expr {$yw - 0.18}] m1 m3
        rect m1 [expr {$xc - 0.115}] [expr {$yw - 1.2}] [expr {$xc + 0.115}] [expr {$yw + 0.03}]
        tap $xc [expr {$yw - 1.2}]
        stack $xc [expr {$yw - 1.2}] m1 m2
        vwire m2 $xc 58.2 [expr {$yw - 1.2}]
        dict lappend wells $well $xc
    }
    dict for {net xs} $wells {
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 58.2
    }

    # well taps round the tail ring to the pfet block
    hwire m1 70.1 107.59 57.4
    vwire m1 70.3 49.6 57.6

    # lines above the small wells, each from its leftmost tap to its riser
    set ends [dict create settle_p 132.8 settle_n 133.7 inp 131.0 inn 131.9 \
        g1 [dict get $conn g1] g2 [dict get $conn g2]]
    lappend taps inp 92.75 59.82 inn 101.75 59.82 g1 89.25 59.82 g2 98.25 59.82
    set starts {}
    foreach {net x y} $taps {
        set yl [dict get $lines $net]
        vwire m3 $x $y $yl
        stack $x $yl m2 m3
        if {![dict exists $starts $net] || $x < [dict get $starts $net]} { dict set starts $net $x }
    }
    stack 86.5 [dict get $lines g1] m2 m3
    stack 104.0 [dict get $lines g2] m2 m3
    dict for {net yl} $lines {
        hwire m2 [dict get $starts $net] [dict get $ends $net] $yl
        stack [dict get $ends $net] $yl m2 m3
    }
    foreach net {inp inn settle_p settle_n} {
        vwire m3 [dict get $ends $net] 0.0 [dict get $lines $net]
    }

    # attenuators: 8 by 3 sites in common centroid inside a ring of dummies,
    # 10 units a gate. The floating gates run in the channels between rows, not
    # under the plates, where their tracks picked up 18 fF a gate from the vss
    # plates. The middle row is flipped (g1 and inp below, g2 and inn above),
    # so two rows share each gate track, no channel carries both gates, and
    # each gate track runs beside its own input. The two shunt sites that each
    # gate gave up are dummies at opposite corners, which keeps both centroids
    # at the centre, at the left end of the rows whose gate track is their own.
    set top_y {}
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$ya + 8.0 * $r}]
        set flip [expr {$r == 2 ? -1 : 1}]
        set track [dict create inn [expr {-1.2 * $flip}] vss 0.0 inp [expr {1.2 * $flip}] \
            g1 [expr {4.0 * $flip}] g2 [expr {-4.0 * $flip}]]
        set start {}
        for {set c 0} {$c < 10} {incr c} {
            set x [expr {$xa + 8.4 * $c}]
            place bump_att_unit $x $y
            set cc [expr {$c - 1}]
            set rr [expr {$r - 1}]
            if {$cc < 0 || $cc > 7 || $rr < 0 || $rr > 2 || [list $rr $cc] in {{2 0} {0 7} {0 1} {2 6}}} {
                set top vss
                set bottom vss
            } else {
                set side [expr {$cc in {0 3 4 7} ? "A" : "B"}]
                set series [expr {$rr == 1 && (($side eq "A" && $cc in {3 4}) || ($side eq "B" && $cc in {2 5}))}]
                if {$side eq "A"} {
                    lassign [expr {$series ? {inp g1} : {g1 vss}}] top bottom
                } else {
                    lassign [expr {$series ? {inn g2} : {g2 vss}}] top bottom
                }
            }

            # top plate: metal4 out to a metal3 landing left of the unit
            set ty [expr {$y + [dict get $track $top]}]
            if {abs($ty - $y) > 2.0} {
                set yv [expr {$ty > $y ? $y + 1.3 : $y - 1.3}]
            } else {
                set yv [expr {$ty > $y ? $ty - 0.5 : $ty + 0.5}]
            }
            rect m4 [expr {$x - 4.77}] [expr {$yv - 0.22}] [expr {$x - 1.0}] [expr {$yv + 0.22}]
            stack [expr {$x - 4.55}] $yv m3 m4
            vwire m3 [expr {$x - 4.55}] $ty $yv 0.44
            stack [expr {$x - 4.55}] $ty m2 m3

            # bottom plate: straight down, or out to a channel
            set by [expr {$y + [dict get $track $bottom]}]
            if {abs($by - $y) > 2.0} {
                set yp [expr {$by > $y ? $y + 2.0 : $y - 2.0}]
                stack [expr {$x + 1.9}] $yp m2 m3
                vwire m2 [expr {$x + 1.9}] $yp $by
            } else {
                stack [expr {$x + 1.9}] $by m2 m3
            }
            foreach {net xs} [list $top [expr {$x - 4.77}] $bottom [expr {$x + 1.68}]] {
                if {![dict exists $start $net] || $xs < [dict get $start $net]} { dict set start $net $xs }
            }
        }
        dict for {net xs} $start {
            set ty [expr {$y + [dict get $track $net]}]
            hwire m2 $xs [dict get $conn $net] $ty [expr {$net in {g1 g2} ? 0.3 : 0.4}]
            stack [dict get $conn $net] $ty m2 m3
            dict set top_y $net $ty
        }
    }
    foreach net {g1 g2 inp inn} {
        vwire m3 [dict get $conn $net] [dict get $lines $net] [dict get $top_y $net]
        stack [dict get $conn $net] [dict get $lines $net] m2 m3
    }
    vwire m3 117.8 28.0 [dict get $top_y vss]
    stack 117.8 28.0 m1 m3

    # ports on the bottom edge
    stack 60.0 1.2 m1 m3
    vwire m3 60.0 0.0 1.2
    stack 16.5 40.0 m1 m3
    hwire m1 16.5 18.5 40.0 0.4
    vwire m3 16.5 0.0 40.0
    foreach {net x} {vss 60.0 vdd 16.5 tail 78.3 ib 121.8 out 128.0 inp 131.0 inn 131.9 settle_p 132.8 settle_n 133.7} {
        label_at $net m3 $x 0.2
    }
}

proc biquad {} {
    load biquad -silent

    # three OTAs on a 120 um pitch, ports on m3 stubs at their bottom edge
    set ota_ports {vdd 16.5 vss 60.0 tail 78.3 ib 121.8 out 128.0 inp 131.0 inn 131.9 settle_p 132.8 settle_n 133.7}
    set otas {
        xo1 {inp pre inn out out out tail tail1 ib ib1}
        xo2 {inp out inn vcm out lp tail tail2 ib ib2}
        xo3 {inp vcm inn lp out out tail tail3 ib ib3}
    }

    # routing band under the OTAs, one m4 line a net
    set band {}
    set y -2.0
    foreach net {vdd settle_p settle_n pre vcm tail1 tail2 tail3 ib1 ib2 ib3} {
        dict set band $net $y
        set y [expr {$y - 1.6}]
    }
    foreach net {out lp} {
        set y [expr {$y - 1.0}]
        dict set band $net $y
        set y [expr {$y - 2.6}]
    }
    dict set band vss [expr {$y + 0.6}]
    set xmin 4.0
    set xmax 384.0
    dict for {net y} $band {
        hwire m4 $xmin $xmax $y 0.6
        label_at $net m4 [expr {$xmin + 0.4}] $y
    }

    set k 0
    foreach {name map} $otas {
        set x0 [expr {120.0 * $k}]
        place bump_ota $x0 0.0
        dict for {port x} $ota_ports {
            set net [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
            set xp [expr {$x0 + $x}]
            set yl [dict get $band $net]
            vwire m3 $xp $yl 0.0
            stack $xp $yl m3 m4
        }
        incr k
    }

    # C2 (lp) on the top row and the right of the middle one, C1 (out) on the
    # rest, so that no top-plate strap crosses a plate of the other net
    set xc0 34.0
    set yc0 -41.0
    set units {}
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 14} {incr c} {
            if {$r == 2 && $c == 13} {
                set net dummy
            } elseif {$r == 0 || ($r == 1 && $c >= 7)} {
                set net lp
            } else {
                set net out
            }
            lappend units [list $r $c $net]
        }
    }

    foreach u $units {
        lassign $u r c net
        set x [expr {$xc0 + 25.6 * $c}]
        set y [expr {$yc0 - 25.0 * $r}]
        place biquad_int_unit $x $y
        set yv [expr {$y - 12.5}]
        rect m4 [expr {$x + 11.63}] $yv [expr {$x + 12.11}] [expr {$y - 11.3}]
        switch $net {
            out { stack [expr {$x - 0.7}] [expr {$y + 5.0}] m4 m5 }
            lp { stack [expr {$x - 0.7}] [expr {$y - 5.0}] m4 m5 }
            dummy { rect m4 [expr {$x - 3.0}] $yv [expr {$x + 3.0}] [expr {$y - 10.9}] }
        }
    }
    foreach {r out_last lp_first} {0 -1 0 1 6 7 2 12 14} {
        set y [expr {$yc0 - 25.0 * $r}]
        if {$out_last >= 0} {
            hwire m5 17.0 [expr {$xc0 + 25.6 * $out_last - 0.7}] [expr {$y + 5.0}] 2.0
        }
        if {$lp_first < 14} {
            hwire m5 [expr {$xc0 + 25.6 * $lp_first - 0.7}] 382.0 [expr {$y - 5.0}] 2.0
        }
        hwire m4 20.0 [expr {$xc0 + 25.6 * 13 + 12.11}] [expr {$y - 12.5}] 0.8
        stack 20.0 [expr {$y - 12.5}] m3 m4
    }
    set ybottom [expr {$yc0 - 50.0}]
    vwire m5 17.0 [expr {$ybottom + 5.0 - 1.0}] [dict get $band out] 2.0
    stack 17.0 [dict get $band out] m4 m5
    vwire m5 382.0 [expr {$yc0 - 25.0 - 5.0 - 1.0}] [dict get $band lp] 2.0
    stack 382.0 [dict get $band lp] m4 m5
    vwire m3 20.0 [expr {$ybottom - 12.5}] [dict get $band vss]
    stack 20.0 [dict get $band vss] m3 m4
}

bump_ota
gds write $out_dir/bump_ota.gds
biquad
gds write $out_dir/biquad.gds
