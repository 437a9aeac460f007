# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/output_follower.tcl
# writes build/layout/output_follower.gds; coordinates are magic internal units of 5 nm

source layout/draw.tcl

# the p half is drawn at its own coordinates and the n half at their mirror image
# about the centre line, so every shape goes through the side's x map
set centre 3600
set width [expr {2 * $centre}]
set height 11000

proc mx {side x} {
    global centre
    if {$side eq "n"} {
        return [expr {2 * $centre - $x}]
    }
    return $x
}

proc rect {side layer x1 y1 x2 y2} {
    set x1 [mx $side $x1]
    set x2 [mx $side $x2]
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {side x y} {
    set x [mx $side $x]
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc via2 {side x y} {
    set x [mx $side $x]
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

proc place {side cell name x y flip} {
    if {$side eq "n"} {
        set orient [expr {$flip ? "180" : "h"}]
    } else {
        set orient [expr {$flip ? "v" : "0"}]
    }
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [mx $side $x] $y
    } else {
        getcell $cell $orient child 0 0 parent [mx $side $x] $y
    }
    identify $name
}

# p-tap strip with li and metal1 over it
proc tap {x1 x2 y} {
    ptap $x1 [expr {$y - 34}] $x2 [expr {$y + 34}]
}

# two vias a stripe, for the sink and follower currents
proc stripe_vias {side x y} {
    via1 $side $x [expr {$y - 50}]
    via1 $side $x [expr {$y + 50}]
}

proc bus {side x1 x2 y} {
    rect $side m2 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
}

proc strap {side x y1 y2 {half 80}} {
    rect $side m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# devices
# finger widths are the schematic's total width over nf: 120/12 and 125/10 = 175/14
set cell(follower) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 0.15 nf 12 guard 0 topc 1 botc 0 full_metal 1]
set cell(follower_dummy) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 0.15 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(sink_a) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 12.5 l 0.5 nf 5 guard 0 topc 1 botc 0 full_metal 1]
set cell(sink_b) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 12.5 l 0.5 nf 7 guard 0 topc 1 botc 0 full_metal 1]
set cell(sink_dummy) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 12.5 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]

# generator geometry of the upright cells: stripe k of nf at (k - nf/2) pitch, the
# diffusion edge half from the centre. At l 0.15 the gate pads alternate, odd fingers
# on top; at l 0.5 every pad is on top
array set pitch {follower 96 follower_dummy 96 sink_a 158 sink_b 158 sink_dummy 158}
array set fingers {follower 12 follower_dummy 2 sink_a 5 sink_b 7 sink_dummy 2}
array set half {follower 605 follower_dummy 125 sink_a 424 sink_b 582 sink_dummy 187}

load output_follower -silent
units internal

set gap 84

# ---- follower row: dummy, follower, centre line, mirror image
set y_fol 2200
set x_fol [expr {$centre - 200 - $half(follower)}]
set x_fol_dummy [expr {$x_fol - $half(follower) - $gap - $half(follower_dummy)}]
set bus_fol_vdd [expr {$y_fol - 500}]
set bus_fol_out [expr {$y_fol + 500}]
set bar_fol_top [expr {$y_fol + 1072}]
set bar_fol_bot [expr {$y_fol - 1072}]
set x_in [expr {$x_fol + 380}]
set x_out_inner [expr {$x_fol + 100}]
set x_out_outer [expr {$x_fol - 480}]
set x_vdd_inner [expr {$x_fol - 200}]
set x_vdd_outer $x_fol_dummy

# ---- sink rows, a cross-coupled quad: the lower row holds p on the left and the
# upper row n on the left, so every sink's two segments straddle the centre line
set y_row(lower) 5300
set y_row(upper) 8700
set x_sink_b [expr {$centre - 100 - $half(sink_b)}]
set x_sink_a [expr {$x_sink_b - $half(sink_b) - $gap - $half(sink_a)}]
set x_sink_dummy [expr {$x_sink_a - $half(sink_a) - $gap - $half(sink_dummy)}]
set x_sink_left [expr {$x_sink_dummy - $half(sink_dummy)}]
set x_vss $x_sink_dummy
set x_nbs 350

# out_p and out_n buses swap heights between the rows to balance their load
set bus_out(lower,p) [expr {$y_row(lower) + 800}]
set bus_out(lower,n) [expr {$y_row(lower) - 800}]
set bus_out(upper,p) [expr {$y_row(upper) - 800}]
set bus_out(upper,n) [expr {$y_row(upper) + 800}]

set taps [list 760 3600 7000 10400]
set rail_vdd {0 400}
set rail_vss [list [expr {$height - 400}] $height]

foreach side {p n} {
    place $side $cell(follower_dummy) fol_dummy_$side $x_fol_dummy $y_fol 0
    place $side $cell(follower) fol_$side $x_fol $y_fol 0

    # drains on the even stripes, at both ends, so the outputs see the smaller junction
    for {set k 0} {$k <= $fingers(follower)} {incr k} {
        set x [stripe_x follower $x_fol $k]
        stripe_vias $side $x [expr {$k % 2 ? $bus_fol_out : $bus_fol_vdd}]
    }

    # gate bars over the pads, odd fingers on top and even below
    set x1 [expr {[finger_x follower $x_fol 1] - 29}]
    set x2 [expr {[finger_x follower $x_fol 11] + 29}]
    rect $side m1 $x1 [expr {$bar_fol_top - 40}] $x2 [expr {$bar_fol_top + 40}]
    set x1 [expr {[finger_x follower $x_fol 0] - 29}]
    set x2 [expr {[finger_x follower $x_fol 10] + 29}]
    rect $side m1 $x1 [expr {$bar_fol_bot - 40}] $x2 [expr {$bar_fol_bot + 40}]

    # dummy: pads and stripes joined by metal1 caps, down to the lowest tap
    set x $x_fol_dummy
    rect $side m1 [expr {$x - 119}] [expr {$y_fol + 988}] [expr {$x + 119}] [expr {$y_fol + 1078}]
    rect $side m1 [expr {$x - 119}] [expr {$y_fol - 1078}] [expr {$x + 119}] [expr {$y_fol - 988}]
    rect $side m1 [expr {$x - 40}] [lindex $taps 0] [expr {$x + 40}] [expr {$y_fol - 1000}]

    bus $side [expr {$x_fol - $half(follower)}] [expr {$x_fol + $half(follower)}] $bus_fol_out

    # input from the bottom edge to both gate bars
    strap $side $x_in 0 [expr {$bar_fol_top + 40}] 40
    foreach y [list $bar_fol_bot $bar_fol_top] {
        via1 $side $x_in $y
        via2 $side $x_in $y
    }

    # vdd straps down to the rail
    foreach x [list $x_vdd_inner $x_vdd_outer] {
        strap $side $x 0 [expr {$bus_fol_vdd + 100}]
        foreach y [list [expr {$bus_fol_vdd - 50}] [expr {$bus_fol_vdd + 50}] 200] {
            via2 $side $x $y
        }
    }

    # output straps up through both sink rows, the inner one on to the top edge
    strap $side $x_out_inner [expr {$bus_fol_out - 100}] $height
    strap $side $x_out_outer [expr {$bus_fol_out - 100}] [expr {$bus_out(upper,$side) + 100}]
    foreach x [list $x_out_inner $x_out_outer] {
        foreach y [list $bus_fol_out $bus_out(lower,$side) $bus_out(upper,$side)] {
            via2 $side $x [expr {$y - 50}]
            via2 $side $x [expr {$y + 50}]
        }
    }

    # sink rows: dummy, segment a on nbs (pads up), segment b on nbs_sw (flipped, pads down)
    foreach row {lower upper} {
        set y $y_row($row)
        if {$row eq "lower"} {
            set drain $side
        } else {
            set drain [expr {$side eq "p" ? "n" : "p"}]
        }
        place $side $cell(sink_dummy) dummy_${row}_$side $x_sink_dummy $y 0
        place $side $cell(sink_a) ${drain}a_$row $x_sink_a $y 0
        place $side $cell(sink_b) ${drain}b_$row $x_sink_b $y 1

        foreach kind {sink_dummy sink_a sink_b} x [list $x_sink_dummy $x_sink_a $x_sink_b] {
            for {set k 0} {$k <= $fingers($kind)} {incr k} {
                set sx [stripe_x $kind $x $k]
                if {$kind eq "sink_dummy" || $k % 2 == 0} {
                    stripe_vias $side $sx $y
                } else {
                    stripe_vias $side $sx $bus_out($row,$drain)
                }
            }
        }

        # gate risers up to the nbs bar and down to the nbs_sw bar
        for {set j 0} {$j < $fingers(sink_a)} {incr j} {
            set fx [finger_x sink_a $x_sink_a $j]
            rect $side m1 [expr {$fx - 46}] [expr {$y + 1251}] [expr {$fx + 46}] [expr {$y + 1480}]
        }
        for {set j 0} {$j < $fingers(sink_b)} {incr j} {
            set fx [finger_x sink_b $x_sink_b $j]
            rect $side m1 [expr {$fx - 46}] [expr {$y - 1480}] [expr {$fx + 46}] [expr {$y - 1251}]
        }

        # dummy gates capped to their stripes, which go to vss
        set x $x_sink_dummy
        rect $side m1 [expr {$x - 181}] [expr {$y + 1207}] [expr {$x + 181}] [expr {$y + 1297}]

        # vss strap down the row's outer end
        via2 $side $x_vss [expr {$y - 50}]
        via2 $side $x_vss [expr {$y + 50}]
    }

    # vss strap from the lowest tap to the rail
    strap $side $x_vss [expr {[lindex $taps 0] - 100}] [lindex $rail_vss 1] 100
    foreach y $taps {
        via1 $side $x_vss $y
        via2 $side $x_vss $y
    }
    foreach y [list [expr {[lindex $rail_vss 0] + 100}] [expr {[lindex $rail_vss 1] - 100}]] {
        via2 $side $x_vss $y
    }
}

# ---- buses and bars across the centre line
bus p [expr {$x_fol_dummy - 120}] [mx n [expr {$x_fol_dummy - 120}]] $bus_fol_vdd
set x_sink_right [mx n $x_sink_left]
foreach row {lower upper} {
    set y $y_row($row)
    bus p $x_sink_left $x_sink_right $y
    bus p $x_sink_left $x_sink_right [expr {$y + 800}]
    bus p $x_sink_left $x_sink_right [expr {$y - 800}]

    # nbs bars out to the left line, nbs_sw bars out to the right line
    set a_first [expr {[finger_x sink_a $x_sink_a 0] - 46}]
    set b_first [expr {[finger_x sink_b $x_sink_b 0] - 46}]
    rect p m1 [expr {$x_nbs - 80}] [expr {$y + 1400}] [mx n $a_first] [expr {$y + 1480}]
    rect p m1 $b_first [expr {$y - 1480}] [mx n [expr {$x_nbs - 80}]] [expr {$y - 1400}]
    via1 p $x_nbs [expr {$y + 1440}]
    via2 p $x_nbs [expr {$y + 1440}]
    via1 n $x_nbs [expr {$y - 1440}]
    via2 n $x_nbs [expr {$y - 1440}]
}
strap p $x_nbs [expr {$y_row(lower) + 1380}] [expr {$y_row(upper) + 1500}]
strap n $x_nbs [expr {$y_row(lower) - 1500}] [expr {$y_row(upper) - 1380}]

# ---- taps, within 15 um of every diffusion (LU.2)
foreach y $taps {
    tap [expr {$x_vss - 200}] [mx n [expr {$x_vss - 200}]] $y
}

# ---- rails and pins
rect p m2 0 [lindex $rail_vdd 0] $width [lindex $rail_vdd 1]
rect p m2 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
pin vdd m2 0 [lindex $rail_vdd 0] $width [lindex $rail_vdd 1]
pin vss m2 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
pin in_p m3 [expr {$x_in - 40}] 0 [expr {$x_in + 40}] 400
pin in_n m3 [expr {[mx n $x_in] - 40}] 0 [expr {[mx n $x_in] + 40}] 400
pin out_p m3 [expr {$x_out_inner - 80}] [lindex $rail_vss 0] [expr {$x_out_inner + 80}] $height
pin out_n m3 [expr {[mx n $x_out_inner] - 80}] [lindex $rail_vss 0] [expr {[mx n $x_out_inner] + 80}] $height
set y_nbs_pin [expr {($y_row(lower) + $y_row(upper)) / 2 + 1440}]
set y_nbs_sw_pin [expr {($y_row(lower) + $y_row(upper)) / 2 - 1440}]
rect p m3 0 [expr {$y_nbs_pin - 80}] [expr {$x_nbs + 80}] [expr {$y_nbs_pin + 80}]
pin nbs m3 0 [expr {$y_nbs_pin - 80}] 200 [expr {$y_nbs_pin + 80}]
rect p m3 [mx n [expr {$x_nbs + 80}]] [expr {$y_nbs_sw_pin - 80}] $width [expr {$y_nbs_sw_pin + 80}]
pin nbs_sw m3 [expr {$width - 200}] [expr {$y_nbs_sw_pin - 80}] $width [expr {$y_nbs_sw_pin + 80}]

gds write $out_dir/output_follower.gds
quit -noprompt
