# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/iq_core.tcl
# writes build/layout/iq_core.gds; coordinates are magic internal units of 5 nm

if {![info exists out_dir]} {
    set out_dir build/layout
}
file mkdir $out_dir
units internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# p-tap strip with li and metal1 over it
proc tap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sky130::subconn_draw
    rect li [expr {$x1 - 24}] $y1 [expr {$x2 + 24}] $y2
    box values [expr {$x1 + 20}] $y1 [expr {$x2 - 20}] $y2
    paint mcon
    rect m1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
}

# devices
# finger widths are the schematic's total width over nf: 700/28, 300/12, 48/8
set cell(gm) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 25 l 0.35 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(tail) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 25 l 0.5 nf 6 guard 0 topc 1 botc 0 full_metal 1]
set cell(dummy) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 25 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(switch) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 6 l 0.15 nf 4 guard 0 topc 1 botc 1 full_metal 1]
set deg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 4.0 guard 0]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 1.8 guard 0]

# generator geometry, upright cell with top gate contacts only:
# stripe k of nf at x (k - nf/2) pitch, metal1 below pad_bot, gate pads over
# each finger from pad_bot to pad_top
array set pitch {gm 128 tail 158 dummy 158 switch 96}
array set half {gm 157 tail 503 dummy 187 switch 221}
array set fingers {gm 2 tail 6 dummy 2 switch 4}
array set padhalf {gm 31 tail 46 dummy 46 switch 29}
set pad_bot 2501
set pad_top 2547
set switch_pad_top 678

set gap 84
set bar_lo 2600
set bar_hi 2680
set switch_bar_lo 700
set switch_bar_hi 780

proc stripe_x {kind x k} {
    global pitch fingers
    return [expr {$x + ($k * 2 - $fingers($kind)) * $pitch($kind) / 2}]
}

proc finger_x {kind x j} {
    global pitch fingers
    return [expr {$x + ($j * 2 + 1 - $fingers($kind)) * $pitch($kind) / 2}]
}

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

proc bus {x1 x2 y} {
    rect m2 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
}

proc strap3 {x y1 y2} {
    rect m3 [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
    via2 $x $y1
    via2 $x $y2
}

# ---------------------------------------------------------------
# one gilbert cell, lo entering from the left edge
# ---------------------------------------------------------------
load gilbert_cell -silent
units internal

set left 1200
set y_tail 4200
set y_gm [expr {$y_tail + 5960}]
set y_sw1 [expr {$y_gm + 2680 + 560 + 780 + 200}]
set y_sw2 [expr {$y_sw1 + 2 * 780 + 360}]

# transconductor row, abba common centroid with dummies
set gm_kinds [list gm]
set gm_roles [list dummy]
for {set i 0} {$i < 7} {incr i} {
    lappend gm_kinds gm gm gm gm
    lappend gm_roles p n n p
}
lappend gm_kinds gm
lappend gm_roles dummy
set gm_xs [row $gm_kinds $left]
set gm_left [expr {$left}]
set gm_right [expr {[lindex $gm_xs end] + $half(gm)}]

# tail row: a segments on nbt, b segments on nbt_sw, common centroid
set tail_kinds {dummy tail tail tail tail tail tail tail tail dummy}
set tail_roles {dummy pa na pb nb nb pb na pa dummy}
set tail_xs [row $tail_kinds [expr {$left + 600}]]
set tail_right [expr {[lindex $tail_xs end] + $half(dummy)}]
set tail_left [expr {$left + 600}]

# switching quad in two rows, one per lo phase
set sw_kinds {switch switch switch switch}
set sw1_roles {1 3 3 1}
set sw2_roles {4 2 2 4}
set sw_left [expr {$gm_right - 4 * 2 * $half(switch) - 3 * $gap - 1400}]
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
gate_bars [expr {[lindex $tail_xs 1] - $half(tail)}] [expr {[lindex $tail_xs 8] + $half(tail)}] $y_tail
dummy_ties dummy $tail_xs $y_tail $bus_vss_hi

bus [expr {$left - 400}] [expr {$tail_right + 400}] $bus_vss_hi
bus [expr {$left - 400}] [expr {$tail_right + 400}] $bus_vss_lo

# degeneration resistor after the tail row, pads on the two tail buses
set deg_x [expr {$tail_right + 800 + 573}]
place $deg_cell deg $deg_x $y_tail
bus $tail_left [expr {$deg_x + 500}] $bus_sp_tail
bus $tail_left [expr {$deg_x + 500}] $bus_sn_tail
foreach dx {-400 0 400} {
    via1 [expr {$deg_x + $dx}] $bus_sp_tail
    via1 [expr {$deg_x + $dx}] $bus_sn_tail
}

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
        place $cell(gm) gm_$i $x $y_gm v
    } else {
        place $cell(gm) gm_$i $x $y_gm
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
gate_bars [expr {[lindex $gm_xs 1] - $half(gm)}] [expr {[lindex $gm_xs end-1] + $half(gm)}] $y_gm
dummy_ties gm $gm_xs $y_gm $bus_vss_gm
set gm_bus_x1 [expr {$gm_left - 400}]
set gm_bus_x2 [expr {$gm_right + 400}]
bus $gm_bus_x1 $gm_bus_x2 $bus_vss_gm
bus $gm_left $gm_right $bus_sp_gm
bus $gm_left $gm_right $bus_sn_gm
bus $gm_left $gm_right $bus_dp_gm
bus $gm_left $gm_right $bus_dn_gm

# sources: tail buses up to the transconductor buses
foreach i {2 5 8} {
    set x [lindex $tail_xs $i]
    strap3 [expr {$x - 300}] $bus_sp_tail $bus_sp_gm
    strap3 [expr {$x + 300}] $bus_sn_tail $bus_sn_gm
}

# ---- switching quad
set bus_dp_sw {}
foreach y_row [list $y_sw1 $y_sw2] roles [list $sw1_roles $sw2_roles] name {sw1 sw2} {
    set i 0
    foreach x $sw_xs role $roles {
        place $cell(switch) ${name}_$i $x $y_row
        incr i
        switch -- $role {
            1 {set source [expr {$y_row + 420}]; set drain [expr {$y_row - 140}]}
            2 {set source [expr {$y_row + 420}]; set drain [expr {$y_row - 420}]}
            3 {set source [expr {$y_row + 140}]; set drain [expr {$y_row - 420}]}
            4 {set source [expr {$y_row + 140}]; set drain [expr {$y_row - 140}]}
        }
        stripes_to_bus switch $x 0 $source
        stripes_to_bus switch $x 1 $drain
        foreach j {0 1 2 3} {
            set fx [finger_x switch $x $j]
            if {$j % 2} {
                rect m1 [expr {$fx - $padhalf(switch)}] [expr {$y_row + $switch_pad_top - 10}] [expr {$fx + $padhalf(switch)}] [expr {$y_row + $switch_bar_hi}]
            } else {
                rect m1 [expr {$fx - $padhalf(switch)}] [expr {$y_row - $switch_bar_hi}] [expr {$fx + $padhalf(switch)}] [expr {$y_row - $switch_pad_top + 10}]
            }
        }
    }
    # both gate bars of a row carry one lo phase, joined at the left end
    set joint [expr {$sw_left - 300}]
    rect m1 [expr {$joint - 40}] [expr {$y_row + $switch_bar_lo}] $sw_right [expr {$y_row + $switch_bar_hi}]
    rect m1 [expr {$joint - 40}] [expr {$y_row - $switch_bar_hi}] $sw_right [expr {$y_row - $switch_bar_lo}]
    rect m1 [expr {$joint - 40}] [expr {$y_row - $switch_bar_hi}] [expr {$joint + 40}] [expr {$y_row + $switch_bar_hi}]
    foreach y [list [expr {$y_row + 420}] [expr {$y_row + 140}] [expr {$y_row - 140}] [expr {$y_row - 420}]] {
        bus $sw_left $sw_right $y
    }
}

# ---- quad to the transconductor drains
set sw_mid [expr {($sw_left + $sw_right) / 2}]
foreach dx {-700 700} {
    rect m3 [expr {$sw_mid + $dx - 300 - 40}] $bus_dp_gm [expr {$sw_mid + $dx - 300 + 40}] [expr {$y_sw2 + 420}]
    via2 [expr {$sw_mid + $dx - 300}] $bus_dp_gm
    via2 [expr {$sw_mid + $dx - 300}] [expr {$y_sw1 + 420}]
    via2 [expr {$sw_mid + $dx - 300}] [expr {$y_sw2 + 420}]
    rect m3 [expr {$sw_mid + $dx + 300 - 40}] $bus_dn_gm [expr {$sw_mid + $dx + 300 + 40}] [expr {$y_sw2 + 140}]
    via2 [expr {$sw_mid + $dx + 300}] $bus_dn_gm
    via2 [expr {$sw_mid + $dx + 300}] [expr {$y_sw1 + 140}]
    via2 [expr {$sw_mid + $dx + 300}] [expr {$y_sw2 + 140}]
}

# ---- sum buses of the two rows joined, out to the centre edge
set cell_right [expr {$gm_right + 400}]
set sum_p_strap [expr {$sw_right + 300}]
set sum_n_strap [expr {$sw_right + 700}]
bus $sw_right [expr {$sum_p_strap + 40}] [expr {$y_sw1 - 140}]
bus $sw_right $cell_right [expr {$y_sw2 - 140}]
bus $sw_right $cell_right [expr {$y_sw1 - 420}]
bus $sw_right [expr {$sum_n_strap + 40}] [expr {$y_sw2 - 420}]
strap3 $sum_p_strap [expr {$y_sw1 - 140}] [expr {$y_sw2 - 140}]
strap3 $sum_n_strap [expr {$y_sw1 - 420}] [expr {$y_sw2 - 420}]

# ---- lo in from the left edge
set joint [expr {$sw_left - 300}]
foreach y [list $y_sw1 $y_sw2] {
    bus 0 [expr {$joint + 40}] $y
    via1 $joint $y
}

# ---- taps, and the vss strap along the left edge
set vss_x [expr {$left - 300}]
set tap_x1 [expr {$left - 500}]
# within 15 um of every point of the 25 um fingers (LU.2)
set taps [list [expr {$y_tail - $bar_hi - 250}] [expr {($y_tail + $bar_hi + $y_gm - $bar_hi) / 2}] \
    [expr {$y_gm + $bar_hi + 250}] [expr {$y_sw2 + $switch_bar_hi + 300}]]
foreach y $taps {
    tap $tap_x1 [expr {$y - 34}] $cell_right [expr {$y + 34}]
    via1 $vss_x $y
    via2 $vss_x $y
}
rect m3 [expr {$vss_x - 40}] [expr {[lindex $taps 0] - 100}] [expr {$vss_x + 40}] [expr {[lindex $taps end] + 100}]
foreach y [list $bus_vss_hi $bus_vss_lo $bus_vss_gm] {
    via2 $vss_x $y
}

# ---- baseband and bias down to the bottom edge
set bb_p_x [expr {$left + 500}]
set bb_n_x [expr {$left + 900}]
set nbt_sw_x [expr {$left + 1300}]
set nbt_x [expr {$left + 1700}]
foreach {x y} [list $bb_p_x [expr {$y_gm + 2640}] $bb_n_x [expr {$y_gm - 2640}] \
        $nbt_sw_x [expr {$y_tail - 2640}] $nbt_x [expr {$y_tail + 2640}]] {
    via1 $x $y
    via2 $x $y
}
rect m3 [expr {$bb_p_x - 40}] 0 [expr {$bb_p_x + 40}] [expr {$y_gm + 2640}]
rect m3 [expr {$bb_n_x - 40}] 0 [expr {$bb_n_x + 40}] [expr {$y_gm - 2640}]
rect m3 [expr {$nbt_sw_x - 40}] 700 [expr {$nbt_sw_x + 40}] [expr {$y_tail - 2640}]
rect m3 [expr {$nbt_x - 40}] 300 [expr {$nbt_x + 40}] [expr {$y_tail + 2640}]
via2 $nbt_sw_x 700
via2 $nbt_x 300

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

set centre_gap 1000
set offset [expr {-$centre_gap - $cell_right}]
box values 0 0 0 0
getcell gilbert_cell child 0 0 parent $offset 0
identify xi
getcell gilbert_cell h child 0 0 parent [expr {-$offset}] 0
identify xq

# loads: sum pads below, vdd pads above
set y_load_n [expr {$y_sw1 - 40}]
set y_load_p [expr {$y_sw2 + 240}]
place $load_cell load_n 0 $y_load_n
place $load_cell load_p 0 $y_load_p
bus [expr {$offset + $cell_right}] [expr {-$offset - $cell_right}] [expr {$y_sw2 - 140}]
bus [expr {$offset + $cell_right}] [expr {-$offset - $cell_right}] [expr {$y_sw1 - 420}]
foreach dx {-300 300} {
    via1 $dx [expr {$y_sw2 - 140}]
    via1 $dx [expr {$y_sw1 - 420}]
}
foreach y [list [expr {$y_load_n + 380}] [expr {$y_load_p + 380}]] {
    foreach dx {-300 300} {
        via1 $dx $y
    }
    rect m2 -340 [expr {$y - 40}] 340 [expr {$y + 40}]
    via2 0 $y
}
set y_top [expr {$y_sw2 + 1300 + 400}]
rect m3 -200 [expr {$y_load_n + 380}] 200 $y_top

# vss of the two cells joined in metal, not only through the substrate
foreach y [lrange $taps 0 1] {
    rect m1 [expr {$offset + $cell_right}] [expr {$y - 40}] [expr {-$offset - $cell_right}] [expr {$y + 40}]
}

# bias lines shared by both cells
set x_far [expr {$offset + $left - 600}]
bus $x_far [expr {-$x_far}] 300
bus $x_far [expr {-$x_far}] 700

# ports, on metal of this cell
set xi_bb_p [expr {$offset + $bb_p_x}]
set xi_bb_n [expr {$offset + $bb_n_x}]
pin vdd m3 -200 [expr {$y_top - 200}] 200 $y_top
pin vss m3 [expr {$offset + $vss_x - 40}] [expr {[lindex $taps 0] - 100}] [expr {$offset + $vss_x + 40}] [lindex $taps 0]
pin bbi_p m3 [expr {$xi_bb_p - 40}] 0 [expr {$xi_bb_p + 40}] 200
pin bbi_n m3 [expr {$xi_bb_n - 40}] 0 [expr {$xi_bb_n + 40}] 200
pin bbq_p m3 [expr {-$xi_bb_p - 40}] 0 [expr {-$xi_bb_p + 40}] 200
pin bbq_n m3 [expr {-$xi_bb_n - 40}] 0 [expr {-$xi_bb_n + 40}] 200
pin lbi_p m2 $offset [expr {$y_sw1 - 40}] [expr {$offset + 200}] [expr {$y_sw1 + 40}]
pin lbi_n m2 $offset [expr {$y_sw2 - 40}] [expr {$offset + 200}] [expr {$y_sw2 + 40}]
pin lbq_p m2 [expr {-$offset - 200}] [expr {$y_sw1 - 40}] [expr {-$offset}] [expr {$y_sw1 + 40}]
pin lbq_n m2 [expr {-$offset - 200}] [expr {$y_sw2 - 40}] [expr {-$offset}] [expr {$y_sw2 + 40}]
pin sum_p m2 -100 [expr {$y_sw2 - 180}] 100 [expr {$y_sw2 - 100}]
pin sum_n m2 -100 [expr {$y_sw1 - 460}] 100 [expr {$y_sw1 - 380}]
pin nbt m2 -100 260 100 340
pin nbt_sw m2 -100 660 100 740

gds write $out_dir/iq_core.gds
quit -noprompt
