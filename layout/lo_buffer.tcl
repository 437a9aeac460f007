# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_buffer.tcl
# writes build/layout/lo_buffer.gds, in magic internal units of 5 nm with the origin at the lower left

source layout/draw.tcl

# devices
# finger widths are the schematic's total width over nf: 80/8, 160/8, 80/4
set cell(pair) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 0.15 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(tail) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(load) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 1.8 guard 0]
set cell(gate_bias) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 9.6 guard 0]
set cell(divider_top) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 26.5 guard 0]
set cell(divider_bottom) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 47.7 guard 0]
set cell(coupling) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set cell(decoupling) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]

load lo_buffer -silent
units internal

# generator geometry, upright cells with stripes at -pitch, 0 and +pitch
# at l 0.15 the generator alternates the gate pads, finger 1 (x +48) on top and finger 0 (x -48)
# below, so each pair gate gets a metal1 bar on one side of the row and a metal2 bar on the other
set pair_pitch 96
set pair_half 125
set pair_pad_lo 1032
set pair_pad_hi 1078
set tail_pitch 158
set tail_half 187
set tail_stripe_lo -2031
set tail_pad_lo 2001
set tail_pad_hi 2047
set gap 84

# p half above the axis, n half its mirror image below
set height 13840
set axis [expr {$height / 2}]
set rail 400

set x_cap 2906
set y_cap 4160
set x_div_bot [expr {$x_cap + 2636}]
set x_div_top [expr {$x_div_bot + 400}]
set x_gate_bias [expr {$x_div_top + 400}]
set tap_left [expr {$x_gate_bias + 278}]
set tail_x0 [expr {$tap_left + 375}]
set tap_mid [expr {$tail_x0 + 3513}]
set strap_p [expr {$tap_mid + 188}]
set strap_n [expr {$strap_p + 160}]
set pair_x0 [expr {$strap_n + 265}]
set tap_right [expr {$pair_x0 + 3251}]
set x_load [expr {$tap_right + 854}]
set width [expr {$x_load + 784}]

set y_gate 2800
set y_out 630

# capacitors
# the decoupling cap is mirrored left to right, so that its top plate leaves on the right
place $cell(coupling) cc_p $x_cap [expr {$axis + $y_cap}]
place $cell(coupling) cc_n $x_cap [expr {$axis - $y_cap}] v
place $cell(decoupling) cdec $x_cap $axis h

# rails
ptap 100 166 [expr {$width - 100}] 234
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height
for {set x 200} {$x < $width - 100} {incr x 400} {
    foreach y [list 130 270 [expr {$height - 270}] [expr {$height - 130}]] {
        via1 $x $y
    }
}

# vss on metal3 along the left edge, down to the rail and across to the decoupling plate
rect m3 60 0 220 $height
via2 140 200
rect m3 220 [expr {$axis - 400}] [expr {$x_cap - 1700}] [expr {$axis + 400}]

# gate bias and divider resistors
place $cell(divider_bottom) rdiv_bot $x_div_bot $axis
place $cell(divider_top) rdiv_top $x_div_top [expr {$axis + 3330}]
place $cell(gate_bias) rb_p $x_gate_bias [expr {$axis + 1640}]
place $cell(gate_bias) rb_n $x_gate_bias [expr {$axis - 1640}]

# divider ends to the rails
rect m1 [expr {$x_div_bot - 59}] $rail [expr {$x_div_bot + 59}] [expr {$axis - 4759}]
rect m1 [expr {$x_div_top - 59}] [expr {$axis + 6380}] [expr {$x_div_top + 59}] [expr {$height - $rail}]

# bias node: divider, both gate resistors and the decoupling top plate
rect m1 [expr {$x_div_top - 59}] [expr {$axis + 270}] [expr {$x_gate_bias + 59}] [expr {$axis + 691}]
rect m1 [expr {$x_gate_bias - 59}] [expr {$axis - 691}] [expr {$x_gate_bias + 59}] [expr {$axis + 691}]
via1 $x_div_bot [expr {$axis + 4970}]
rect m2 [expr {$x_div_bot - 40}] [expr {$axis - 60}] [expr {$x_div_bot + 40}] [expr {$axis + 4990}]
rect m2 [expr {$x_div_bot - 40}] [expr {$axis - 60}] [expr {$x_gate_bias + 40}] [expr {$axis + 60}]
via1 $x_gate_bias $axis
via2 $x_div_bot $axis
via3 $x_div_bot $axis
rect m3 [expr {$x_div_bot - 60}] [expr {$axis - 60}] [expr {$x_div_bot + 60}] [expr {$axis + 60}]
rect m4 [expr {$x_cap + 1500}] [expr {$axis - 100}] [expr {$x_div_bot + 41}] [expr {$axis + 100}]

# gates: bottom plate strips of the coupling caps to the gate resistors and on to the pair
foreach side {1 -1} strap [list $strap_p $strap_n] {
    set y [expr {$axis + $side * $y_gate}]
    rect m4 [expr {$x_cap + 2286}] [expr {$y - 60}] [expr {$strap + 41}] [expr {$y + 60}]
    via1 $x_gate_bias $y
    via2 $x_gate_bias $y
    via3 $x_gate_bias $y
    rect m3 [expr {$x_gate_bias - 60}] [expr {$y - 60}] [expr {$x_gate_bias + 60}] [expr {$y + 60}]
    via3 $strap $y
}

# tail row: a segments upright on nbs, b segments mirrored on nbs_sw, common centroid
set tail_roles {dummy a b a a b a dummy}
set tail_xs {}
for {set i 0} {$i < 8} {incr i} {
    lappend tail_xs [expr {$tail_x0 + $i * (2 * $tail_half + $gap)}]
}
set bus_vss_hi [expr {$axis + 1200}]
set bus_vss_lo [expr {$axis - 1200}]
foreach role $tail_roles x $tail_xs i {0 1 2 3 4 5 6 7} {
    switch -- $role {
        dummy {
            place $cell(tail) tail_$i $x $axis
            rect m1 [expr {$x - 181}] [expr {$axis + $tail_stripe_lo}] [expr {$x + 181}] [expr {$axis + $tail_pad_hi}]
        }
        a {
            place $cell(tail) tail_$i $x $axis
            foreach finger {-79 79} {
                rect m1 [expr {$x + $finger - 46}] [expr {$axis + $tail_pad_lo}] [expr {$x + $finger + 46}] [expr {$axis + 2180}]
            }
        }
        b {
            place $cell(tail) tail_$i $x $axis v
            foreach finger {-79 79} {
                rect m1 [expr {$x + $finger - 46}] [expr {$axis - 2180}] [expr {$x + $finger + 46}] [expr {$axis - $tail_pad_lo}]
            }
        }
    }
    if {$role ne "dummy"} {
        via1 $x $axis
        foreach stripe [list [expr {$x - $tail_pitch}] [expr {$x + $tail_pitch}]] {
            via1 $stripe $bus_vss_hi
            via1 $stripe $bus_vss_lo
        }
    }
}
set tail_left [expr {[lindex $tail_xs 1] - $tail_half}]
set tail_right [expr {[lindex $tail_xs 6] + $tail_half}]
rect m1 $tail_left [expr {$axis + 2100}] $tail_right [expr {$axis + 2180}]
rect m1 $tail_left [expr {$axis - 2180}] $tail_right [expr {$axis - 2100}]

# dummies to the tap strips
set first [lindex $tail_xs 0]
set last [lindex $tail_xs end]
rect m1 [expr {$tap_left + 60}] [expr {$axis - 300}] [expr {$first - 150}] [expr {$axis + 300}]
rect m1 [expr {$last + 150}] [expr {$axis - 300}] [expr {$tap_mid + 10}] [expr {$axis + 300}]

# vss buses to both tap strips
foreach y [list $bus_vss_hi $bus_vss_lo] {
    rect m2 [expr {$tap_left + 34 - 36}] [expr {$y - 60}] [expr {$tap_mid + 34 + 36}] [expr {$y + 60}]
    via1 [expr {$tap_left + 34}] $y
    via1 [expr {$tap_mid + 34}] $y
}

# the tails' current returns to the rail over four wide metal3 straps, because the tap strips
# alone put the tail sources about 11 mV above the rail
foreach i {2 3 4 5} {
    set x [lindex $tail_xs $i]
    rect m3 [expr {$x - 120}] 160 [expr {$x + 120}] [expr {$bus_vss_hi + 60}]
    foreach y [list 200 $bus_vss_lo $bus_vss_hi] {
        via2 $x $y
    }
}

# bias pins down to the bottom edge
set x_nbs [lindex $tail_xs 1]
set x_nbs_sw [lindex $tail_xs 6]
foreach x [list $x_nbs $x_nbs_sw] y [list [expr {$axis + 2140}] [expr {$axis - 2140}]] {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 40}] 0 [expr {$x + 40}] $y
}

# pair row: ABBA twice with a dummy at each end, n segments mirrored
set pair_roles {dummy p n n p p n n p dummy}
set pair_xs {}
for {set i 0} {$i < 10} {incr i} {
    lappend pair_xs [expr {$pair_x0 + $i * (2 * $pair_half + $gap)}]
}
set bar_lo 1134
set bar_hi 1214
set pad_via 1058
foreach role $pair_roles x $pair_xs i {0 1 2 3 4 5 6 7 8 9} {
    switch -- $role {
        dummy {
            place $cell(pair) pair_$i $x $axis
            rect m1 [expr {$x - 119}] [expr {$axis - $pair_pad_hi}] [expr {$x + 119}] [expr {$axis + $pair_pad_hi}]
        }
        p {
            # gate_p: top pad up to the metal1 bar, bottom pad through via1 to the metal2 bar
            place $cell(pair) pair_$i $x $axis
            rect m1 [expr {$x + 19}] [expr {$axis + $pair_pad_lo}] [expr {$x + 77}] [expr {$axis + $bar_hi}]
            via1 [expr {$x - 48}] [expr {$axis - $pad_via}]
            via1 $x [expr {$axis + $y_out}]
        }
        n {
            # gate_n: the mirror image
            place $cell(pair) pair_$i $x $axis v
            rect m1 [expr {$x + 19}] [expr {$axis - $bar_hi}] [expr {$x + 77}] [expr {$axis - $pair_pad_lo}]
            via1 [expr {$x - 48}] [expr {$axis + $pad_via}]
            via1 $x [expr {$axis - $y_out}]
        }
    }
    if {$role ne "dummy"} {
        via1 [expr {$x - $pair_pitch}] $axis
        via1 [expr {$x + $pair_pitch}] $axis
    }
}
set pair_first [lindex $pair_xs 0]
set pair_last [lindex $pair_xs end]
set active_left [expr {[lindex $pair_xs 1] - $pair_pitch - 36}]
set active_right [expr {[lindex $pair_xs 8] + $pair_pitch + 36}]

# gate bars: metal1 on the pad side of each gate, metal2 on the other, joined by metal3 straps
rect m1 [expr {$strap_p - 36}] [expr {$axis + $bar_lo}] [expr {[lindex $pair_xs 8] + 77}] [expr {$axis + $bar_hi}]
rect m2 [expr {$strap_p - 28}] [expr {$axis - $pad_via - 36}] [expr {[lindex $pair_xs 8] - 12}] [expr {$axis - $pad_via + 36}]
rect m1 [expr {$strap_n - 36}] [expr {$axis - $bar_hi}] [expr {[lindex $pair_xs 7] + 77}] [expr {$axis - $bar_lo}]
rect m2 [expr {$strap_n - 28}] [expr {$axis + $pad_via - 36}] [expr {[lindex $pair_xs 7] - 12}] [expr {$axis + $pad_via + 36}]
foreach strap [list $strap_p $strap_n] side {1 -1} {
    set y_bar [expr {$axis + $side * ($bar_lo + $bar_hi) / 2}]
    set y_via [expr {$axis - $side * $pad_via}]
    via1 $strap $y_bar
    via2 $strap $y_bar
    via2 $strap $y_via
    rect m3 [expr {$strap - 40}] [expr {min($y_via, $axis + $side * $y_gate)}] [expr {$strap + 40}] [expr {max($y_via, $axis + $side * $y_gate)}]
}

# dummies to the tap strips
rect m1 [expr {$tap_mid + 60}] [expr {$axis - 300}] [expr {$pair_first - 100}] [expr {$axis + 300}]
rect m1 [expr {$pair_last + 100}] [expr {$axis - 300}] [expr {$tap_right + 10}] [expr {$axis + 300}]

# tail bus from the tail drains to the pair sources
rect m2 [expr {[lindex $tail_xs 1] - 36}] [expr {$axis - 60}] $active_right [expr {$axis + 60}]

# tap strips beside the rows, within 15 um of every finger
ptap_y $tap_left 150 [expr {$tap_left + 68}] [expr {$axis + 2300}]
ptap_y $tap_mid 150 [expr {$tap_mid + 68}] [expr {$axis + 2300}]
ptap_y $tap_right 150 [expr {$tap_right + 68}] [expr {$axis + 1300}]

# loads and their dummies, stacked on the axis, vdd on the left contacts
foreach name {dummy_top load_n load_p dummy_bottom} dy {1890 630 -630 -1890} {
    place $cell(load) $name $x_load [expr {$axis + $dy}] 90
}
rect m1 [expr {$x_load - 584}] [expr {$axis - 2459}] [expr {$x_load - 175}] [expr {$height - $rail}]
foreach dy {1890 -1890} {
    rect m1 [expr {$x_load - 584}] [expr {$axis + $dy - 569}] [expr {$x_load + 584}] [expr {$axis + $dy + 569}]
}

# outputs: wide metal2 from the pair drains over the loads to the right edge
foreach side {1 -1} {
    set y [expr {$axis + $side * $y_out}]
    rect m2 $active_left [expr {$y - 60}] $pair_last [expr {$y + 60}]
    rect m2 $pair_last [expr {$y - 100}] $width [expr {$y + 100}]
    foreach dx {250 380 510} {
        via1 [expr {$x_load + $dx}] $y
    }
}

# ports
set lo_y [expr {$axis + $y_cap}]
pin vdd m2 0 [expr {$height - $rail}] $width $height
pin vss m2 0 0 $width $rail
pin lo_p m4 0 [expr {$axis + $y_cap - 100}] 700 [expr {$axis + $y_cap + 100}]
pin lo_n m4 0 [expr {$axis - $y_cap - 100}] 700 [expr {$axis - $y_cap + 100}]
pin out_p m2 [expr {$width - 200}] [expr {$axis - $y_out - 100}] $width [expr {$axis - $y_out + 100}]
pin out_n m2 [expr {$width - 200}] [expr {$axis + $y_out - 100}] $width [expr {$axis + $y_out + 100}]
pin nbs m3 [expr {$x_nbs - 40}] 0 [expr {$x_nbs + 40}] $rail
pin nbs_sw m3 [expr {$x_nbs_sw - 40}] 0 [expr {$x_nbs_sw + 40}] $rail

# net names for probes
foreach {name x y layer} [list gate_p $strap_p [expr {$axis + 2000}] m3 gate_n $strap_n [expr {$axis - 2000}] m3 \
        tail [expr {$tap_mid + 34}] $axis m2 bias $x_gate_bias [expr {$axis - 400}] m1] {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
}

gds write $out_dir/lo_buffer.gds
quit -noprompt
