# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/iq_core.tcl
# writes build/layout/iq_core.gds; coordinates are magic internal units of 5 nm

source layout/draw.tcl

# devices
# finger widths are the schematic's total width over nf: 700/28, 300/12, 40/8.
# the output stripes of the transconductors and switches carry metal 1 only near the bus they
# reach (viasrc), because full-height stripes beside the source stripes added about 40 fF of
# coupling to the summing and drain nodes; the li stripe under them carries the current
set cell(gm) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 25 l 0.35 nf 2 guard 0 topc 1 botc 0 full_metal 1 viasrc -40]
set cell(gm_dummy) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 25 l 0.35 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(tail) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 25 l 0.5 nf 6 guard 0 topc 1 botc 0 full_metal 1]
set cell(dummy) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 25 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(switch) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf 4 guard 0 topc 1 botc 1 full_metal 1 viasrc +20 viadrn 40]
set cell(deg_switch) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.15 nf 1 guard 0 topc 1 botc 1 full_metal 1]
set deg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 8.0 guard 0]
set deg_half_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 4.4 guard 0]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 1.8 guard 0]

# a res_high_po_5p73 of length l um has its pads centred 100 l + 200 either side of its centre
proc pad_offset {l} {
    return [expr {round(100 * $l + 200)}]
}

# generator geometry, upright cell with top gate contacts only:
# stripe k of nf at x (k - nf/2) pitch, metal1 below pad_bot, gate pads over
# each finger from pad_bot to pad_top. an upright switch has the pads of its
# even fingers below the row and of its odd fingers above it
array set pitch {gm 128 gm_dummy 128 tail 158 dummy 158 switch 96}
array set half {gm 157 gm_dummy 157 tail 503 dummy 187 switch 221}
array set fingers {gm 2 gm_dummy 2 tail 6 dummy 2 switch 4}
array set padhalf {gm 31 gm_dummy 31 tail 46 dummy 46 switch 29}
set pad_bot 2501
set pad_top 2547
set switch_pad_top 578

set gap 84
set bar_lo 2600
set bar_hi 2680
set switch_bar_lo 700
set switch_bar_hi 780

# lays out a row left to right and returns the instance centres
proc row {kinds x0} {
    global half gap
    set xs {}
    set x $x0
    foreach kind $kinds {
        set centre [expr {$x + $half($kind)}]
        lappend xs $centre
        set x [expr {$centre + $half($kind) + $gap}]
    }
    return $xs
}

# gate pads of an instance up or down to a bar at bar_lo..bar_hi (or mirrored)
proc pads_to_bar {kind x y flip} {
    global fingers padhalf pad_top bar_lo bar_hi
    for {set j 0} {$j < $fingers($kind)} {incr j} {
        set fx [finger_x $kind $x $j]
        if {$flip} {
            rect m1 [expr {$fx - $padhalf($kind)}] [expr {$y - $bar_hi}] [expr {$fx + $padhalf($kind)}] [expr {$y - $pad_top + 10}]
        } else {
            rect m1 [expr {$fx - $padhalf($kind)}] [expr {$y + $pad_top - 10}] [expr {$fx + $padhalf($kind)}] [expr {$y + $bar_hi}]
        }
    }
}

# via1 from every stripe of one parity to an m2 bus at height bus_y
proc stripes_to_bus {kind x parity bus_y} {
    global fingers
    for {set k $parity} {$k <= $fingers($kind)} {incr k 2} {
        via1 [stripe_x $kind $x $k] $bus_y
    }
}

# gate bars above and below a row, each carrying one gate net
proc gate_bars {x1 x2 y} {
    global bar_lo bar_hi
    rect m1 $x1 [expr {$y + $bar_lo}] $x2 [expr {$y + $bar_hi}]
    rect m1 $x1 [expr {$y - $bar_hi}] $x2 [expr {$y - $bar_lo}]
}

# dummies at both row ends: gate pads out past the row's edge and down to a vss bus
proc dummy_ties {kind xs y bus_y} {
    global half padhalf pad_bot pad_top
    foreach x [list [lindex $xs 0] [lindex $xs end]] side {-1 1} {
        set edge [expr {$x + $side * ($half($kind) + 200)}]
        set reach [expr {$padhalf($kind) + 9}]
        set fx1 [finger_x $kind $x 0]
        set fx2 [finger_x $kind $x 1]
        rect m1 [expr {min($fx1, $edge) - $reach}] [expr {$y + $pad_bot}] [expr {max($fx2, $edge) + $reach}] [expr {$y + $pad_top}]
        rect m1 [expr {$edge - 40}] $bus_y [expr {$edge + 40}] [expr {$y + $pad_top}]
        via1 $edge $bus_y
    }
}

proc bus {x1 x2 y {half_width 40}} {
    rect m2 $x1 [expr {$y - $half_width}] $x2 [expr {$y + $half_width}]
}

# m3 strap over the span y1..y2 with via2 only at the heights listed, so that
# the straps of a p and n pair can span the same buses whatever their vias
proc strap {x y1 y2 vias {half_width 40}} {
    rect m3 [expr {$x - $half_width}] [expr {$y1 - 40}] [expr {$x + $half_width}] [expr {$y2 + 40}]
    foreach y $vias {
        via2 $x $y
    }
}

# via1 and via2 stacked, m1 to m3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# ---------------------------------------------------------------
# one gilbert cell, lo entering from the left edge
# ---------------------------------------------------------------
load gilbert_cell -silent
units internal

# left margin: vss shields, baseband pair and bias straps, left to right
set vss_x1 400
set bb_p_x 800
set bb_n_x 1200
set vss_x2 1600
set nbt_sw_x 2000
set nbt_x 2400
set source_left_p 2800
set source_left_n 3000
set left 3200
# the gap between each cell and the core's centre line
set centre_gap 1000

# rows, bottom to top; the vss rail of the core lies below y 800 and the bias buses at 1100 and 1500
set y_rail 400
set y_nbt 1100
set y_nbt_sw 1500
set y_tail 5000
set y_gm [expr {$y_tail + 5960}]
set y_sw1 [expr {$y_gm + 2680 + 560 + 780 + 200}]
set y_sw2 [expr {$y_sw1 + 2 * 780 + 360}]

# transconductor row with dummies. p and n have equal centroids and equal second moments, the
# row starts with p and ends with n so that each side has one source stripe beside a dummy, and
# segments 24 to 27 read n n p p about the quad's centre
set gm_roles [list dummy]
foreach group {pnnp npnp ppnn npnp pnnp nppn nppn} {
    lappend gm_roles {*}[split $group ""]
}
lappend gm_roles dummy
set gm_kinds [lrepeat [llength $gm_roles] gm]
lset gm_kinds 0 gm_dummy
lset gm_kinds end gm_dummy
set gm_xs [row $gm_kinds $left]
set gm_left $left
set gm_right [expr {[lindex $gm_xs end] + $half(gm)}]

# tail row: a segments on nbt, b segments on nbt_sw. each of the a and b pairs is common
# centroid, and p and n have equal second moments about the row centre (21 pitches squared
# each), so a linear gradient cancels in both ranges and a curved one in the full range
set tail_kinds {dummy tail tail tail tail tail tail tail tail dummy}
set tail_roles {dummy pa na na pa nb pb pb nb dummy}
set tail_left [expr {$left + 600}]
set tail_xs [row $tail_kinds $tail_left]
set tail_right [expr {[lindex $tail_xs end] + $half(dummy)}]

# switching quad in two rows, one per lo phase
set sw_kinds {switch switch switch switch}
# each row is its own image under a half turn about its centre with p and n swapped, and the two
# switches on each common-source node sit diagonally across the two rows
set sw1_roles {1 1 3 3}
set sw2_roles {4 4 2 2}
# the quad's centre lies on the boundary of a p and an n transconductor segment, where the
# row's pattern is its own image with p and n swapped
set sw_mid [expr {([lindex $gm_xs 25] + [lindex $gm_xs 26]) / 2}]
set sw_left [expr {$sw_mid - 4 * $half(switch) - 3 * $gap / 2}]
set sw_xs [row $sw_kinds $sw_left]
set sw_right [expr {[lindex $sw_xs end] + $half(switch)}]

# ---- tail row
set bus_vss_hi [expr {$y_tail + 1800}]
set bus_vss_lo [expr {$y_tail - 1800}]
set bus_sp_tail [expr {$y_tail + 600}]
set bus_sn_tail [expr {$y_tail - 600}]
set i 0
foreach kind $tail_kinds role $tail_roles x $tail_xs {
    set flip [expr {[string index $role 1] eq "b"}]
    if {$flip} {
        place $cell($kind) tail_$i $x $y_tail v
    } else {
        place $cell($kind) tail_$i $x $y_tail
    }
    incr i
    stripes_to_bus $kind $x 0 $bus_vss_hi
    stripes_to_bus $kind $x 0 $bus_vss_lo
    switch -- $role {
        dummy {
            stripes_to_bus $kind $x 1 $bus_vss_hi
            stripes_to_bus $kind $x 1 $bus_vss_lo
        }
        pa - pb {stripes_to_bus $kind $x 1 $bus_sp_tail}
        na - nb {stripes_to_bus $kind $x 1 $bus_sn_tail}
    }
    if {$role ne "dummy"} {
        pads_to_bar $kind $x $y_tail $flip
    }
}
# gate bars run out to the bias straps in the left margin
set tail_bar_x2 [expr {[lindex $tail_xs 8] + $half(tail)}]
rect m1 [expr {$nbt_x - 100}] [expr {$y_tail + $bar_lo}] $tail_bar_x2 [expr {$y_tail + $bar_hi}]
rect m1 [expr {$nbt_sw_x - 100}] [expr {$y_tail - $bar_hi}] $tail_bar_x2 [expr {$y_tail - $bar_lo}]
dummy_ties dummy $tail_xs $y_tail $bus_vss_hi

# wide vss buses, tied down to the core's rail by a strap over every tail segment
bus [expr {$tail_left - 200}] [expr {$tail_right + 400}] $bus_vss_hi 80
bus [expr {$tail_left - 200}] [expr {$tail_right + 400}] $bus_vss_lo 80
foreach x $tail_xs {
    strap $x $y_rail $bus_vss_hi [list $y_rail $bus_vss_lo $bus_vss_hi] 80
}

# fixed degeneration resistor after the tail row, each pad joined to its tail bus
set deg_x [expr {$tail_right + 400 + 573}]
# range_hi rises midway between the right-hand source straps, so it couples alike into both
set source_right_p [expr {$deg_x + 800}]
set range_rise_x [expr {$deg_x + 940}]
set source_right_n [expr {$deg_x + 1080}]
set cell_right [expr {$deg_x + 1800}]
set source_x1 [expr {$source_left_p - 40}]
set source_x2 [expr {$source_right_n + 40}]
place $deg_cell deg $deg_x $y_tail
bus $source_x1 $source_x2 $bus_sp_tail
bus $source_x1 $source_x2 $bus_sn_tail
foreach bus_y [list $bus_sp_tail $bus_sn_tail] side {1 -1} {
    set pad_y [expr {$y_tail + $side * [pad_offset 8.0]}]
    rect m2 [expr {$deg_x - 440}] [expr {min($bus_y, $pad_y) - 40}] [expr {$deg_x + 440}] [expr {max($bus_y, $pad_y) + 40}]
    foreach dx {-400 0 400} {
        via1 [expr {$deg_x + $dx}] $pad_y
    }
}

# bias straps from the core's bias buses to the gate bars
strap $nbt_x $y_nbt [expr {$y_tail + 2640}] [list $y_nbt]
via1 $nbt_x [expr {$y_tail + 2640}]
via2 $nbt_x [expr {$y_tail + 2640}]
strap $nbt_sw_x $y_nbt_sw [expr {$y_tail - 2640}] [list $y_nbt_sw]
via1 $nbt_sw_x [expr {$y_tail - 2640}]
via2 $nbt_sw_x [expr {$y_tail - 2640}]

# ---- transconductor row
set bus_sp_gm [expr {$y_gm + 1800}]
set bus_dp_gm [expr {$y_gm + 900}]
set bus_vss_gm $y_gm
set bus_dn_gm [expr {$y_gm - 900}]
set bus_sn_gm [expr {$y_gm - 1800}]
set i 0
foreach kind $gm_kinds role $gm_roles x $gm_xs {
    set flip [expr {$role eq "n"}]
    if {$flip} {
        place $cell($kind) gm_$i $x $y_gm v
    } else {
        place $cell($kind) gm_$i $x $y_gm
    }
    incr i
    switch -- $role {
        dummy {
            stripes_to_bus gm $x 0 $bus_vss_gm
            stripes_to_bus gm $x 1 $bus_vss_gm
        }
        p {
            stripes_to_bus gm $x 0 $bus_sp_gm
            stripes_to_bus gm $x 1 $bus_dp_gm
            pads_to_bar gm $x $y_gm 0
        }
        n {
            stripes_to_bus gm $x 0 $bus_sn_gm
            stripes_to_bus gm $x 1 $bus_dn_gm
            pads_to_bar gm $x $y_gm 1
        }
    }
}
# gate bars out to the baseband pair in the left margin, both of equal length
set gm_bar_x2 [expr {[lindex $gm_xs end-1] + $half(gm)}]
rect m1 [expr {$bb_p_x - 100}] [expr {$y_gm + $bar_lo}] $gm_bar_x2 [expr {$y_gm + $bar_hi}]
rect m1 [expr {$bb_p_x - 100}] [expr {$y_gm - $bar_hi}] $gm_bar_x2 [expr {$y_gm - $bar_lo}]
dummy_ties gm $gm_xs $y_gm $bus_vss_gm
bus $vss_x2 [expr {$gm_right + 400}] $bus_vss_gm
bus $source_x1 $source_x2 $bus_sp_gm
bus $source_x1 $source_x2 $bus_sn_gm
bus $gm_left $gm_right $bus_dp_gm
bus $gm_left $gm_right $bus_dn_gm

# ---- switched degeneration beyond the right-hand source straps
# source_p's half hangs from the transconductor row's source_p bus and source_n's half from the tail
# row's source_n bus, with the switch midway, so a half turn about the switch maps p onto n. Both
# buses run on past the path by the same length, and the switch's stripes reach their halves over
# m1 ears and m2 risers on either side, p on the left and n on the right. The path keeps 4 um from
# its image in the other cell, whose ripple is in antiphase at twice the lo
set deg_sw_x $cell_right
set deg_sw_y [expr {($bus_sp_gm + $bus_sn_tail) / 2}]
set source_x3 [expr {2 * $deg_sw_x - $source_x2}]
set half_span [expr {$bus_sp_gm - $deg_sw_y - 2 * [pad_offset 4.4]}]
place $deg_half_cell deg_p $deg_sw_x [expr {$bus_sp_gm - [pad_offset 4.4]}]
place $deg_half_cell deg_n $deg_sw_x [expr {$bus_sn_tail + [pad_offset 4.4]}]
place $cell(deg_switch) deg_sw $deg_sw_x $deg_sw_y
foreach bus_y [list $bus_sp_gm $bus_sn_tail] {
    bus $source_x2 $source_x3 $bus_y
    foreach dx {-400 0 400} {
        via1 [expr {$deg_sw_x + $dx}] $bus_y
    }
}
foreach side {1 -1} {
    set riser_x [expr {$deg_sw_x - $side * 150}]
    set pad_y [expr {$deg_sw_y + $side * $half_span}]
    foreach dy {-1600 -800 0 800 1600} {
        set y [expr {$deg_sw_y + $dy}]
        rect m1 [expr {$deg_sw_x - $side * 67}] [expr {$y - 60}] [expr {$deg_sw_x - $side * 200}] [expr {$y + 60}]
        via1 $riser_x $y
    }
    rect m2 [expr {$riser_x - 35}] [expr {$deg_sw_y - $side * 1640}] [expr {$riser_x + 35}] [expr {$pad_y + $side * 140}]
    foreach dy {-100 0 100} {
        via1 $riser_x [expr {$pad_y + $dy}]
    }
    # gate pads at both ends of the finger
    rect m1 [expr {$deg_sw_x - 40}] [expr {$deg_sw_y + $side * 2032}] [expr {$deg_sw_x + 40}] [expr {$deg_sw_y + $side * 2200}]
    via1 $deg_sw_x [expr {$deg_sw_y + $side * 2140}]
}
# range_hi up between the source straps and in to the switch's lower gate pad. The upper pad's
# stub is its image under the half turn
rect m3 [expr {$range_rise_x - 40}] [expr {$y_nbt_sw + 260}] [expr {$range_rise_x + 40}] [expr {$bus_sp_gm + 40}]
via2 $range_rise_x [expr {$deg_sw_y - 2140}]
bus $range_rise_x $deg_sw_x [expr {$deg_sw_y - 2140}] 35
bus $deg_sw_x [expr {2 * $deg_sw_x - $range_rise_x}] [expr {$deg_sw_y + 2140}] 35

# sources: tail buses up to the transconductor buses at both row ends, clear of every stripe,
# each pair over the same span; source_p lies outermost at the left end and source_n at the right
foreach x [list $source_left_p $source_right_p] {
    strap $x $bus_sn_tail $bus_sp_gm [list $bus_sp_tail $bus_sp_gm]
}
foreach x [list $source_left_n $source_right_n] {
    strap $x $bus_sn_tail $bus_sp_gm [list $bus_sn_tail $bus_sn_gm]
}

# ---- switching quad
# bus order sum_p, drain_p, drain_n, sum_n keeps the halves mirror images about each row's centre line
set sum_p_off 420
set dp_off 140
set dn_off -140
set sum_n_off -420
foreach y_row [list $y_sw1 $y_sw2] roles [list $sw1_roles $sw2_roles] name {sw1 sw2} {
    set i 0
    foreach x $sw_xs role $roles {
        # switches on sum_p are flipped, so their short output stripes reach the upper bus
        switch -- $role {
            1 {set source $dp_off; set drain $sum_p_off}
            2 {set source $dp_off; set drain $sum_n_off}
            3 {set source $dn_off; set drain $sum_n_off}
            4 {set source $dn_off; set drain $sum_p_off}
        }
        set flip [expr {$drain > 0}]
        if {$flip} {
            place $cell(switch) ${name}_$i $x $y_row v
        } else {
            place $cell(switch) ${name}_$i $x $y_row
        }
        incr i
        stripes_to_bus switch $x 0 [expr {$y_row + $source}]
        stripes_to_bus switch $x 1 [expr {$y_row + $drain}]
        foreach j {0 1 2 3} {
            set fx [finger_x switch $x $j]
            if {($j % 2) != $flip} {
                rect m1 [expr {$fx - $padhalf(switch)}] [expr {$y_row + $switch_pad_top - 10}] [expr {$fx + $padhalf(switch)}] [expr {$y_row + $switch_bar_hi}]
            } else {
                rect m1 [expr {$fx - $padhalf(switch)}] [expr {$y_row - $switch_bar_hi}] [expr {$fx + $padhalf(switch)}] [expr {$y_row - $switch_pad_top + 10}]
            }
        }
    }
    # both gate bars of a row carry one lo phase, joined at both ends
    set joint [expr {$sw_left - 300}]
    set joint_r [expr {$sw_right + 300}]
    rect m1 [expr {$joint - 40}] [expr {$y_row + $switch_bar_lo}] [expr {$joint_r + 40}] [expr {$y_row + $switch_bar_hi}]
    rect m1 [expr {$joint - 40}] [expr {$y_row - $switch_bar_hi}] [expr {$joint_r + 40}] [expr {$y_row - $switch_bar_lo}]
    foreach x [list $joint $joint_r] {
        rect m1 [expr {$x - 40}] [expr {$y_row - $switch_bar_hi}] [expr {$x + 40}] [expr {$y_row + $switch_bar_hi}]
    }
    foreach offset [list $dp_off $dn_off] {
        bus $sw_left $sw_right [expr {$y_row + $offset}]
    }
}

# ---- quad to the transconductor drains
# drain_p and drain_n straps over the same span, each over the centre stripe of a transconductor
# segment of its own side (n left of the quad's centre, p right), at mirror positions
set drain_lo [expr {$bus_sn_gm - 200}]
set drain_hi [expr {$y_sw2 + 600}]
set drain_out [expr {$y_sw2 + 760}]
foreach segment {25 24} {
    set dx [expr {$sw_mid - [lindex $gm_xs $segment]}]
    set top [expr {$segment == 24 ? $drain_out : $drain_hi}]
    strap [expr {$sw_mid + $dx}] $drain_lo $top [list $bus_dp_gm [expr {$y_sw1 + $dp_off}] [expr {$y_sw2 + $dp_off}]]
    strap [expr {$sw_mid - $dx}] $drain_lo $top [list $bus_dn_gm [expr {$y_sw1 + $dn_off}] [expr {$y_sw2 + $dn_off}]]
}

# ---- drain pins for the carrier trim
# the segment 24 straps rise to m4 and run left to pins on the core's top edge, 6 um apart and
# centred 60 um from the core's centre line. Both lines have the same length on each layer: n
# takes the lower track and turns up further left. An m3 vss plane under both tracks gives them
# the same surroundings, which the top tap and the lo row's gate bar below would not
set y_edge [expr {$y_sw2 + 1700}]
set drain_dx [expr {$sw_mid - [lindex $gm_xs 24]}]
set drain_p_x [expr {$sw_mid + $drain_dx}]
set drain_n_x [expr {$sw_mid - $drain_dx}]
set pin_p_x [expr {$cell_right + $centre_gap - 11400}]
set pin_n_x [expr {$cell_right + $centre_gap - 12600}]
set track_n [expr {$y_edge - 610}]
set track_p [expr {$y_edge - 310}]
# drain_p's track runs on past its strap (drain_trim), because the rest of the cell's wiring leaves
# drain_n about 0.2 fF heavier. The length was set for the least carrier of tx_hi and tx_lo
set drain_trim 220
set plane_x1 [expr {$pin_n_x - 300}]
set plane_x2 [expr {$drain_p_x + $drain_trim + 300}]
rect m3 $plane_x1 [expr {$y_edge - 820}] $plane_x2 [expr {$y_edge - 100}]
foreach strap_x [list $drain_p_x $drain_n_x] pin_x [list $pin_p_x $pin_n_x] track [list $track_p $track_n] \
        reach [list $drain_trim 0] {
    via3 $strap_x $drain_out
    rect m4 [expr {$strap_x - 40}] [expr {$drain_out - 40}] [expr {$strap_x + 40}] [expr {$track + 40}]
    rect m4 [expr {$pin_x - 40}] [expr {$track - 40}] [expr {$strap_x + $reach + 40}] [expr {$track + 40}]
    rect m4 [expr {$pin_x - 40}] [expr {$track - 40}] [expr {$pin_x + 40}] $y_edge
}

# ---- summing buses of both rows, joined by two straps of equal span
set sum_p_x [expr {$sw_right + 700}]
set sum_n_x [expr {$sw_right + 1100}]
set y_sum_n [expr {$y_sw1 + $sum_n_off}]
set y_sum_p [expr {$y_sw2 + $sum_p_off}]
# the lagging row's sum_n bus starts 0.2 um short of the lo joint, so that the lo couples alike
# into sum_p and sum_n. without it the rows' unequal surroundings left 0.026 fF of difference,
# which alone held the nominal carrier near 78 dB
set trim_reach 228
foreach y_row [list $y_sw1 $y_sw2] {
    set x1 $sw_left
    if {$y_row == $y_sw2} {
        set x1 [expr {$sw_left - $trim_reach}]
    }
    bus $sw_left [expr {$sum_p_x + 40}] [expr {$y_row + $sum_p_off}]
    bus $x1 [expr {$sum_n_x + 40}] [expr {$y_row + $sum_n_off}]
}
strap $sum_p_x $y_sum_n $y_sum_p [list [expr {$y_sw1 + $sum_p_off}] $y_sum_p]
strap $sum_n_x $y_sum_n $y_sum_p [list $y_sum_n [expr {$y_sw2 + $sum_n_off}]]
# out to the centre edge at the load pads
bus $sum_n_x $cell_right $y_sum_n
bus $sum_p_x $cell_right $y_sum_p

# ---- lo in from the left edge
set joint [expr {$sw_left - 300}]
foreach y [list $y_sw1 $y_sw2] {
    bus 0 [expr {$joint + 40}] $y
    via1 $joint $y
}

# ---- taps, tied to the two vss shields of the left margin
set tap_x1 200
# within 15 um of every point of the 25 um fingers (LU.2)
set taps [list [expr {$y_tail - $bar_hi - 250}] [expr {($y_tail + $bar_hi + $y_gm - $bar_hi) / 2}] \
    [expr {$y_gm + $y_gm - ($y_tail + $bar_hi + $y_gm - $bar_hi) / 2}] [expr {$y_sw2 + $switch_bar_hi + 300}]]
foreach y $taps {
    # the tap between the tail and transconductor rows stops short of the switched degeneration
    set tap_x2 [expr {$y > $y_tail && $y < $y_gm ? $source_x2 : $cell_right}]
    ptap $tap_x1 [expr {$y - 34}] $tap_x2 [expr {$y + 34}]
    foreach x [list $vss_x1 $vss_x2] {
        stack $x $y
    }
}
foreach x [list $vss_x1 $vss_x2] {
    strap $x $y_rail [lindex $taps end] [list $y_rail] 80
}
# the drain tracks' plane ties to the top tap
for {set x [expr {$plane_x1 + 200}]} {$x < $plane_x2 - 100} {incr x 1000} {
    stack $x [lindex $taps end]
}
via2 $vss_x2 $bus_vss_gm

# ---- baseband down to the bottom edge, both lines of equal length between the vss shields
set bb_top [expr {$y_gm + 2640}]
strap $bb_p_x 40 $bb_top [list $bb_top]
via1 $bb_p_x $bb_top
strap $bb_n_x 40 $bb_top [list [expr {$y_gm - 2640}]]
via1 $bb_n_x [expr {$y_gm - 2640}]

# net names for probes
foreach {name x y layer} [list source_p $deg_x $bus_sp_tail m2 source_n $deg_x $bus_sn_tail m2 \
        drain_p $gm_right $bus_dp_gm m2 drain_n $gm_right $bus_dn_gm m2] {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
}


# ---------------------------------------------------------------
# iq_core: i cell on the left, q cell its mirror image, loads on the centre line
# ---------------------------------------------------------------
load iq_core -silent
units internal

set offset [expr {-$centre_gap - $cell_right}]
box values 0 0 0 0
getcell gilbert_cell child 0 0 parent $offset 0
identify xi
getcell gilbert_cell h child 0 0 parent [expr {-$offset}] 0
identify xq

# loads on the centre line, summing pads below and vdd pads above
set y_load_n [expr {$y_sum_n + 380}]
set y_load_p [expr {$y_sum_p + 380}]
place $load_cell load_n 0 $y_load_n
place $load_cell load_p 0 $y_load_p
foreach y [list $y_sum_n $y_sum_p] {
    bus [expr {$offset + $cell_right}] [expr {-$offset - $cell_right}] $y
    foreach dx {-300 300} {
        via1 $dx $y
    }
}
set y_top [expr {$y_sw2 + 1700}]
# vdd over the whole of each top pad, nine via1 and three via2 a row, because a single via
# stack put about 18 mV between the vdd pin and the loads at full-range current
foreach y_load [list $y_load_n $y_load_p] {
    set rows [list [expr {$y_load + 250}] [expr {$y_load + 450}]]
    foreach y $rows {
        for {set dx -480} {$dx <= 480} {incr dx 120} {
            via1 $dx $y
        }
        foreach dx {-120 0 120} {
            via2 $dx $y
        }
    }
    rect m2 -520 [expr {[lindex $rows 0] - 40}] 520 [expr {[lindex $rows 1] + 40}]
}
# the vdd strap covers both summing pads alike
rect m3 -200 [expr {$y_sum_n - 200}] 200 $y_top

# summing pins on the top edge, each strap over the same span
set sum_pin_x 700
strap [expr {-$sum_pin_x}] $y_sum_n [expr {$y_top - 40}] [list $y_sum_p]
strap $sum_pin_x $y_sum_n [expr {$y_top - 40}] [list $y_sum_n]

# vss rail along the bottom edge, metal 1 and 2
set rail_x1 $offset
set rail_x2 [expr {-$offset}]
rect m1 $rail_x1 0 $rail_x2 800
rect m2 $rail_x1 0 $rail_x2 800
for {set x [expr {$rail_x1 + 200}]} {$x < $rail_x2 - 100} {incr x 400} {
    foreach y {200 600} {
        via1 $x $y
    }
}

# bias buses shared by both cells, out to the bottom edge at the centre
set x_bias [expr {$offset + $nbt_sw_x - 100}]
bus $x_bias [expr {-$x_bias}] $y_nbt
bus $x_bias [expr {-$x_bias}] $y_nbt_sw
strap -400 40 $y_nbt [list $y_nbt]
strap 400 40 $y_nbt_sw [list $y_nbt_sw]

# range_hi from its pin right of the bias mirror, along the bottom to both cells' switched degeneration
set range_pin_x 6370
set range_y [expr {$y_nbt_sw + 300}]
set range_x [expr {-$offset - $range_rise_x}]
rect m3 [expr {$range_pin_x - 40}] 0 [expr {$range_pin_x + 40}] [expr {$range_y + 40}]
bus [expr {-$range_x - 40}] [expr {$range_pin_x + 40}] $range_y
foreach x [list [expr {-$range_x}] $range_x $range_pin_x] {
    via2 $x $range_y
}

# ports, on metal of this cell; the centre vss pin comes first, where the bias mirror's ground joins
set xi_bb_p [expr {$offset + $bb_p_x}]
set xi_bb_n [expr {$offset + $bb_n_x}]
# vss at both ends of the rail for the top level's rails, and at the centre, where the bias mirror's
# ground joins and the tails' gate voltages are referred. The centre pin is made last, because the
# resistance extraction takes the last label of a port as its node
foreach x [list $rail_x1 [expr {$rail_x2 - 400}]] {
    box values $x 0 [expr {$x + 400}] 800
    label vss c m2
    port make
}
pin vss m2 -300 0 300 800
pin vdd m3 -200 [expr {$y_top - 400}] 200 $y_top
pin bbi_p m3 [expr {$xi_bb_p - 40}] 0 [expr {$xi_bb_p + 40}] 200
pin bbi_n m3 [expr {$xi_bb_n - 40}] 0 [expr {$xi_bb_n + 40}] 200
pin bbq_p m3 [expr {-$xi_bb_p - 40}] 0 [expr {-$xi_bb_p + 40}] 200
pin bbq_n m3 [expr {-$xi_bb_n - 40}] 0 [expr {-$xi_bb_n + 40}] 200
pin lbi_p m2 $offset [expr {$y_sw1 - 40}] [expr {$offset + 200}] [expr {$y_sw1 + 40}]
pin lbi_n m2 $offset [expr {$y_sw2 - 40}] [expr {$offset + 200}] [expr {$y_sw2 + 40}]
pin lbq_p m2 [expr {-$offset - 200}] [expr {$y_sw1 - 40}] [expr {-$offset}] [expr {$y_sw1 + 40}]
pin lbq_n m2 [expr {-$offset - 200}] [expr {$y_sw2 - 40}] [expr {-$offset}] [expr {$y_sw2 + 40}]
pin sum_p m3 [expr {-$sum_pin_x - 40}] [expr {$y_top - 400}] [expr {-$sum_pin_x + 40}] $y_top
pin sum_n m3 [expr {$sum_pin_x - 40}] [expr {$y_top - 400}] [expr {$sum_pin_x + 40}] $y_top
pin nbt m3 -440 0 -360 200
pin nbt_sw m3 360 0 440 200
pin range_hi m3 [expr {$range_pin_x - 40}] 0 [expr {$range_pin_x + 40}] 200
foreach name {drain_in drain_ip} x [list $pin_n_x $pin_p_x] {
    pin $name m4 [expr {$offset + $x - 40}] [expr {$y_top - 400}] [expr {$offset + $x + 40}] $y_top
}
foreach name {drain_qn drain_qp} x [list $pin_n_x $pin_p_x] {
    pin $name m4 [expr {-$offset - $x - 40}] [expr {$y_top - 400}] [expr {-$offset - $x + 40}] $y_top
}

gds write $out_dir/iq_core.gds
quit -noprompt
