# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_mirror.tcl
# writes build/layout/bias_mirror.gds; coordinates are magic internal units of 5 nm

source layout/draw.tcl

proc bus {x1 x2 y} {
    rect m2 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
}

# metal3 strap covering the vias at its ends, clipped to the cell
proc strap3 {x y1 y2} {
    global height
    set lo [expr {max(min($y1, $y2) - 40, 0)}]
    set hi [expr {min(max($y1, $y2) + 40, $height)}]
    rect m3 [expr {$x - 40}] $lo [expr {$x + 40}] $hi
}

# devices
# finger widths are the schematic's total width over nf
set cell(mirror) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 1 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(diode_t) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 6 guard 0 topc 1 botc 0 full_metal 1]
set cell(dummy_t) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(diode_s) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 0.5 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(gate_n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf 4 guard 0 topc 1 botc 1 full_metal 1]
# each transmission-gate pfet has an n-well and guard ring of its own, tied to its line,
# with metal only on the ring's side that faces the line's bus
set cell(gate_p_left) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf 8 guard 1 topc 1 botc 1 full_metal 1 viagr 100]
set cell(gate_p_right) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf 8 guard 1 topc 1 botc 1 full_metal 1 viagl 100]
set cell(off) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(inv_n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(inv_p) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1]

load bias_mirror -silent
units internal

# generator geometry of the upright cells: stripe k of nf at x (k - nf/2) pitch,
# metal1 stripes from stripe_bot to stripe_top, gate pads over each finger
array set pitch {mirror 258 diode_t 158 dummy_t 158 diode_s 158 gate_n 96 gate_p 96 off 88 inv_n 88 inv_p 88}
array set fingers {mirror 2 diode_t 6 dummy_t 2 diode_s 2 gate_n 4 gate_p 8 off 1 inv_n 1 inv_p 1}
array set stripe_bot {mirror -536 diode_t -2031 dummy_t -2031 diode_s -1031 gate_n -500 gate_p -500 off -231 inv_n -131 inv_p -236}
array set stripe_top {mirror 464 diode_t 1969 dummy_t 1969 diode_s 969 gate_n 500 gate_p 500 off 169 inv_n 69 inv_p 164}
array set pad_top {mirror 551 diode_t 2047 dummy_t 2047 diode_s 1047 gate_n 578 gate_p 587 off 247 inv_n 147 inv_p 251}
array set padhalf {mirror 96 diode_t 46 dummy_t 46 diode_s 46 gate_n 29 gate_p 29 off 29 inv_n 29 inv_p 29}

# stripe k of an upright instance carried down to a rail or tap at y
proc stripe_down {kind x y k to} {
    global stripe_bot
    set sx [stripe_x $kind $x $k]
    rect m1 [expr {$sx - 23}] $to [expr {$sx + 23}] [expr {$y + $stripe_bot($kind) + 10}]
}

# drain stripe k joined to the gate pads on both sides of it, for diodes and dummies
proc pads_to_stripe {kind x y k} {
    global stripe_top pad_top
    set sx [stripe_x $kind $x $k]
    rect m1 [expr {$sx - 33}] [expr {$y + $stripe_top($kind) - 4}] [expr {$sx + 33}] [expr {$y + $pad_top($kind)}]
}

# gate pads of an upright instance up to a bar whose top is at bar_top
proc pads_up {kind x y bar_top {parity -1}} {
    global fingers padhalf pad_top
    for {set j 0} {$j < $fingers($kind)} {incr j} {
        if {$parity >= 0 && $j % 2 != $parity} {
            continue
        }
        set fx [finger_x $kind $x $j]
        rect m1 [expr {$fx - $padhalf($kind)}] [expr {$y + $pad_top($kind) - 10}] [expr {$fx + $padhalf($kind)}] $bar_top
    }
}

# bottom gate pads of a short-channel instance down to a bar whose bottom is at bar_bot
proc pads_down {kind x y bar_bot} {
    global fingers padhalf pad_top
    for {set j 0} {$j < $fingers($kind)} {incr j 2} {
        set fx [finger_x $kind $x $j]
        rect m1 [expr {$fx - $padhalf($kind)}] $bar_bot [expr {$fx + $padhalf($kind)}] [expr {$y - $pad_top($kind) + 10}]
    }
}

proc stripes_to_bus {kind x parity bus_y} {
    global fingers
    for {set k $parity} {$k <= $fingers($kind)} {incr k 2} {
        via1 [stripe_x $kind $x $k] $bus_y
    }
}

# floorplan
# centre is the axis of the pre-mirror row and of the diodes, middle the cell's own
set width 10500
set height 6700
set centre 4970

# pfet tier on the vdd rail, nfet tier under the vss rail
set vdd_top 400
set y_mirror 1100
set mirror_bar_lo 1720
set mirror_bar_hi 1800
set well_top 1700
set tap_lo 1900
set tap_hi 1968
set vss_bot 6300
set y_stripes 2050

set bus_t_pre 1300
set bus_s_pre 900
set bus_line 3150
set bus_switched 2650
set bus_range_b 3800
set bus_range_on 3950

# the four lines leave the top edge on either side of the cell's centre line
set middle [expr {$width / 2}]
set x_nbt [expr {$middle - 200}]
set x_nbs [expr {$middle + 200}]
set x_nbt_sw [expr {$middle - 600}]
set x_nbs_sw [expr {$middle + 600}]
set x_iref [expr {$centre + 900}]

# rails
rect m1 0 0 $width $vdd_top
rect m2 0 0 $width $vdd_top
rect m1 0 $vss_bot $width $height
rect m2 0 $vss_bot $width $height
for {set x 300} {$x < $width - 200} {incr x 400} {
    foreach y {100 300} {
        via1 $x $y
        via1 $x [expr {$vss_bot + $y}]
    }
}
rect nwell 1300 60 10150 $well_top
ntap 1400 166 10050 234
ptap 100 [expr {$vss_bot + 166}] [expr {$width - 100}] [expr {$vss_bot + 234}]

# pfet pre-mirror: one row, common centroid, dummies at the ends
set mirror_roles {dummy t s t s r s t s t dummy}
set mirror_pitch 660
set i 0
foreach role $mirror_roles {
    set x [expr {$centre + ($i - 5) * $mirror_pitch}]
    place $cell(mirror) mirror_$i $x $y_mirror
    stripe_down mirror $x $y_mirror 0 0
    stripe_down mirror $x $y_mirror 2 0
    switch -- $role {
        dummy {
            stripe_down mirror $x $y_mirror 1 0
            pads_to_stripe mirror $x $y_mirror 1
        }
        t {
            via1 $x $bus_t_pre
            pads_up mirror $x $y_mirror $mirror_bar_hi
        }
        s {
            via1 $x $bus_s_pre
            pads_up mirror $x $y_mirror $mirror_bar_hi
        }
        r {
            # drain straight up to the bar, which also fills the gap between the risers
            rect m1 [expr {$x - 33}] [expr {$y_mirror + $stripe_top(mirror) - 4}] [expr {$x + 33}] $mirror_bar_hi
            pads_up mirror $x $y_mirror $mirror_bar_hi
        }
    }
    incr i
}
set mirror_first [expr {$centre - 4 * $mirror_pitch - 225}]
set mirror_last [expr {$centre + 4 * $mirror_pitch + 225}]
rect m1 $mirror_first $mirror_bar_lo $mirror_last $mirror_bar_hi
bus [expr {$centre - 4 * $mirror_pitch - 40}] [expr {$centre + 4 * $mirror_pitch + 40}] $bus_t_pre
bus [expr {$centre - 3 * $mirror_pitch - 40}] [expr {$centre + 3 * $mirror_pitch + 40}] $bus_s_pre

# nfet diodes between dummies, sources and dummies down to the tap
# the dummies are all 20 um fingers, so that the finger merge takes them as one device
ptap 100 $tap_lo 9040 $tap_hi
set tap_m1_top [expr {$tap_hi + 6}]
set y_diode_t [expr {$y_stripes + 2031}]
set y_diode_s [expr {$y_stripes + 1031}]
set diodes [list \
    dummy_t [expr {$centre - 1620}] $y_diode_t dummy \
    diode_t [expr {$centre - 810}] $y_diode_t line \
    dummy_t $centre $y_diode_t dummy \
    diode_s [expr {$centre + 494}] $y_diode_s line \
    dummy_t [expr {$centre + 988}] $y_diode_t dummy]
set i 0
foreach {kind x y role} $diodes {
    place $cell($kind) diode_$i $x $y
    for {set k 0} {$k <= $fingers($kind)} {incr k} {
        if {$k % 2 == 0 || $role eq "dummy"} {
            stripe_down $kind $x $y $k $tap_m1_top
        } else {
            via1 [stripe_x $kind $x $k] $bus_line
        }
        if {$k % 2 == 1} {
            pads_to_stripe $kind $x $y $k
        }
    }
    incr i
}

# transmission gates and hold-off devices, the tail line's on the left and the sink line's mirrored on the right
set y_gate 2900
set y_off 2700
set gate_bar_lo [expr {$y_gate - 690}]
set gate_bar_hi [expr {$y_gate + 690}]

foreach side {left right} {
    if {$side eq "left"} {
        set dir 1
        set p_cell $cell(gate_p_left)
        set name t
    } else {
        set dir -1
        set p_cell $cell(gate_p_right)
        set name s
    }
    set x_off [expr {$side eq "left" ? 600 : 8740}]
    set x_p [expr {$x_off + $dir * 890}]
    set x_n [expr {$x_p + $dir * 880}]
    set join_p [expr {$x_p - $dir * 640}]
    set join_n [expr {$x_n + $dir * 300}]
    place $cell(off) off_$name $x_off $y_off
    place $p_cell gate_p_$name $x_p $y_gate
    place $cell(gate_n) gate_n_$name $x_n $y_gate

    # hold-off: source down to the tap, drain on the switched bus, gate up to the pfet's top bar
    set off_drain [expr {$side eq "left" ? 1 : 0}]
    stripe_down off $x_off $y_off [expr {1 - $off_drain}] $tap_m1_top
    via1 [stripe_x off $x_off $off_drain] $bus_switched
    pads_up off $x_off $y_off $gate_bar_hi

    # pfet: inner stripes on the line, the others and the ends on the switched line, ring on the line
    stripes_to_bus gate_p $x_p 1 $bus_line
    stripes_to_bus gate_p $x_p 0 $bus_switched
    via1 [expr {$x_p + $dir * 498}] $bus_line
    pads_up gate_p $x_p $y_gate $gate_bar_hi 1
    pads_down gate_p $x_p $y_gate $gate_bar_lo
    rect m1 [expr {$x_off - $dir * 29}] [expr {$gate_bar_hi - 80}] [expr {$x_p + $dir * 365}] $gate_bar_hi
    rect m1 [expr {$join_p - 40}] $gate_bar_lo [expr {$x_p + $dir * 365}] [expr {$gate_bar_lo + 80}]
    rect m1 [expr {$join_p - 40}] $gate_bar_lo [expr {$join_p + 40}] [expr {$bus_range_b + 40}]
    via1 $join_p $bus_range_b

    # nfet: the same stripes, gate on range_on
    stripes_to_bus gate_n $x_n 1 $bus_line
    stripes_to_bus gate_n $x_n 0 $bus_switched
    pads_up gate_n $x_n $y_gate $gate_bar_hi 1
    pads_down gate_n $x_n $y_gate $gate_bar_lo
    rect m1 [expr {$x_n - $dir * 173}] [expr {$gate_bar_hi - 80}] [expr {$join_n + $dir * 40}] $gate_bar_hi
    rect m1 [expr {$x_n - $dir * 173}] $gate_bar_lo [expr {$join_n + $dir * 40}] [expr {$gate_bar_lo + 80}]
    rect m1 [expr {$join_n - 40}] $gate_bar_lo [expr {$join_n + 40}] [expr {$bus_range_on + 40}]
    via1 $join_n $bus_range_on

    set line_end($name) [expr {$x_p - $dir * 420}]
    set switched_end($name) [expr {[stripe_x off $x_off $off_drain] - $dir * 40}]
    set join_p_$name $join_p
    set join_n_$name $join_n
}

# line and switched buses, split at the centre line
bus $line_end(t) [expr {$x_nbt + 40}] $bus_line
bus [expr {$x_nbs - 40}] $line_end(s) $bus_line
bus $switched_end(t) [expr {$x_nbt_sw + 40}] $bus_switched
bus [expr {$x_nbs_sw - 40}] $switched_end(s) $bus_switched

# range decode: two inverters, pfets on the vdd well and nfets turned over above them,
# so that each gate runs straight from pad to pad
set y_inv_n 2000
set small_tap_lo 2250
set small_tap_hi 2318
ptap 9140 $small_tap_lo 10300 $small_tap_hi
set jog_lo 1200
set x_inv1 9340
set x_inv2 9940
foreach x [list $x_inv1 $x_inv2] name {1 2} {
    place $cell(inv_p) inv${name}_p $x $y_mirror
    place $cell(inv_n) inv${name}_n $x $y_inv_n v
    stripe_down inv_p $x $y_mirror 0 0
    # turned over, so the source stripe runs up into the small tap
    rect m1 [expr {$x - 67}] [expr {$y_inv_n + 121}] [expr {$x - 21}] [expr {$small_tap_lo - 6}]
    rect m1 [expr {$x - 29}] [expr {$y_mirror + 241}] [expr {$x + 29}] [expr {$y_inv_n - 111}]
    # drains joined round the gate on the right
    rect m1 [expr {$x + 21}] $jog_lo [expr {$x + 160}] [expr {$y_mirror + 164}]
    rect m1 [expr {$x + 110}] $jog_lo [expr {$x + 160}] [expr {$y_inv_n - 5}]
    rect m1 [expr {$x + 21}] [expr {$y_inv_n - 69}] [expr {$x + 160}] [expr {$y_inv_n - 5}]
}

# range_hi in from the bottom edge
set range_hi_y 1550
set x_range_hi [expr {$x_inv1 - 250}]
via1 $x_inv1 $range_hi_y
via2 $x_range_hi $range_hi_y
rect m2 $x_range_hi [expr {$range_hi_y - 40}] $x_inv1 [expr {$range_hi_y + 40}]
strap3 $x_range_hi 0 $range_hi_y

# range_b to the second gate and up to its bus, range_on up to its bus
set range_b_y 1750
set range_on_y 1600
set x_range_b [expr {$x_inv1 + 135}]
set x_range_on [expr {$x_inv2 + 135}]
via1 $x_range_b $range_b_y
via1 $x_inv2 $range_b_y
rect m2 $x_range_b [expr {$range_b_y - 40}] $x_inv2 [expr {$range_b_y + 40}]
rect m2 [expr {$x_range_b - 40}] [expr {$range_b_y - 40}] [expr {$x_range_b + 40}] [expr {$bus_range_b + 40}]
via1 $x_range_on $range_on_y
rect m2 [expr {$x_range_on - 40}] [expr {$range_on_y - 40}] [expr {$x_range_on + 40}] [expr {$bus_range_on + 40}]
bus [expr {$join_p_t - 40}] [expr {$x_range_b + 40}] $bus_range_b
bus [expr {$join_n_t - 40}] [expr {$x_range_on + 40}] $bus_range_on

# vertical straps: vss at both sides, the lines and iref in metal3
rect m1 0 [expr {$tap_lo - 6}] 200 $height
rect m1 10300 [expr {$small_tap_lo - 6}] $width $height

strap3 $x_nbt $bus_t_pre $height
via2 $x_nbt $bus_t_pre
via2 $x_nbt $bus_line
strap3 $x_nbs $bus_s_pre $height
via2 $x_nbs $bus_s_pre
via2 $x_nbs $bus_line
strap3 $x_nbt_sw $bus_switched $height
via2 $x_nbt_sw $bus_switched
strap3 $x_nbs_sw $bus_switched $height
via2 $x_nbs_sw $bus_switched
via1 $x_iref [expr {($mirror_bar_lo + $mirror_bar_hi) / 2}]
via2 $x_iref [expr {($mirror_bar_lo + $mirror_bar_hi) / 2}]
strap3 $x_iref 0 [expr {($mirror_bar_lo + $mirror_bar_hi) / 2}]

# ports, on metal of this cell
pin vdd m2 0 0 $width $vdd_top
pin vss m2 0 $vss_bot $width $height
pin iref m3 [expr {$x_iref - 40}] 0 [expr {$x_iref + 40}] 200
pin range_hi m3 [expr {$x_range_hi - 40}] 0 [expr {$x_range_hi + 40}] 200
foreach name {nbt nbt_sw nbs nbs_sw} {
    set x [set x_$name]
    pin $name m3 [expr {$x - 40}] [expr {$height - 200}] [expr {$x + 40}] $height
}

gds write $out_dir/bias_mirror.gds
quit -noprompt
