# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl
# writes build/layout/trim_dac.gds, in magic internal units of 5 nm with the origin at the lower left

source layout/draw.tcl

# devices
set cell(finger) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.84 l 6 nf 2 guard 0 topc 1 botc 0 full_metal 1]
set cell(single) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.84 l 6 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(bit1) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.84 l 12.2 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(bit0) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 12.2 nf 1 guard 0 topc 1 botc 0 full_metal 1]
# the switches carry metal 1 on the lowest 0.3 um of their stripes only, where their vias are.
# full stripes coupled each bit's node into the drain, and at code zero those nodes float on the
# n side only, which left drain_p heavier
set cell(switch) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.84 l 0.25 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc +35 viadrn +30]
set cell(switch5) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1.68 l 0.25 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc +20 viadrn +18]
set cell(pull) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(pass) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 1 l 0.35 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set cell(inv_n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(inv_p) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1]
set cell(replica) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4.6 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(load) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 1 nf 7 guard 0 topc 0 botc 1 full_metal 1]
set cell(mirror) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 1 nf 4 guard 0 topc 0 botc 1 full_metal 1]

load trim_dac -silent
units internal

set width 8800
set height 7600
set middle [expr {$width / 2}]

# the n half is drawn and mirrored about the centre line into the p half
proc flip {x} {
    global width
    return [expr {$width - $x}]
}

proc both_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [flip $x1] $y1 [flip $x2] $y2
}

proc both_via1 {x y} {
    via1 $x $y
    via1 [flip $x] $y
}

proc both_via2 {x y} {
    via2 $x $y
    via2 [flip $x] $y
}

proc both_place {kind name x y} {
    global cell
    place $cell($kind) ${name}_n $x $y
    place $cell($kind) ${name}_p [flip $x] $y h
}

# sink column
# each side's fingers stack in one column with every drain stripe at x = column; the sources go
# down to the tap strip below the row and every gate to the side line
set column 3000
set row_pitch 420
set row_base 303
proc row_y {i} {
    global row_base row_pitch
    return [expr {$row_base + $i * $row_pitch}]
}

# rows from the bottom: kind, bit
set rows {bit0 0 bit1 1 single 2 finger 3 finger 4 finger 4 finger 5 finger 5 finger 5 finger 5}

# each bit's drains rise on a metal3 line of its own over the right-hand fingers to its switch,
# and the switches' drains return on one metal3 line at the column's left edge
proc line_x {bit} {
    return [expr {3100 + $bit * 220}]
}
set side_line 1900
set bus_via 2600
set return_x 1300

# tap strips under every row and above the last, joined to the vss rail on the left edge
set vss_rail 240
for {set i 0} {$i <= [expr {[llength $rows] / 2 + 1}]} {incr i} {
    set y [expr {[row_y $i] - 243}]
    ptap 100 $y [expr {$width - 100}] [expr {$y + 68}]
    via1 140 [expr {$y + 34}]
    via2 140 [expr {$y + 34}]
}

array unset lowest
set i 0
foreach {kind bit} $rows {
    set y [row_y $i]
    switch -- $kind {
        finger {
            set xc $column
            set sources [list [expr {$xc - 1258}] [expr {$xc + 1258}]]
            set pad_lo 85
            set pad_hi 131
            set stripe_lo -115
            # one gate bar over both fingers, clear of the drain stripe below it
            both_rect m1 [expr {$xc - 1225}] [expr {$y + 85}] [expr {$xc + 1225}] [expr {$y + 131}]
        }
        single {
            set xc [expr {$column - 629}]
            set sources [list [expr {$xc - 629}]]
            set pad_lo 85
            set pad_hi 131
            set stripe_lo -115
        }
        bit1 {
            set xc [expr {$column - 1249}]
            set sources [list [expr {$xc - 1249}]]
            set pad_lo 85
            set pad_hi 131
            set stripe_lo -115
        }
        bit0 {
            set xc [expr {$column - 1249}]
            set sources [list [expr {$xc - 1249}]]
            set pad_lo 43
            set pad_hi 89
            set stripe_lo -73
        }
    }
    both_place $kind row$i $xc $y

    # sources down to the tap strip, drain across to the bit's line
    foreach sx $sources {
        both_rect m1 [expr {$sx - 23}] [expr {$y - 169}] [expr {$sx + 23}] [expr {$y + $stripe_lo}]
    }
    set lx [line_x $bit]
    both_via1 $column [expr {$y - 31}]
    both_rect m2 [expr {$column - 28}] [expr {$y - 59}] [expr {$lx + 28}] [expr {$y - 3}]
    both_via2 $lx [expr {$y - 31}]
    if {![info exists lowest($bit)]} {
        set lowest($bit) [expr {$y - 31}]
    }

    # gate to the side line
    both_via1 $side_line [expr {$y + ($pad_lo + $pad_hi) / 2}]
    incr i
}

# local diode, two finger pairs either side of the centre line above the columns
set y_diode [row_y $i]
rect m1 [expr {$middle - 1320 - 1225}] [expr {$y_diode + 85}] [expr {$middle + 1320 + 1225}] [expr {$y_diode + 131}]
foreach xc [list [expr {$middle - 1320}] [expr {$middle + 1320}]] name {diode_a diode_b} {
    place $cell(finger) $name $xc $y_diode
    rect m1 [expr {$xc - 23}] [expr {$y_diode + 53}] [expr {$xc + 23}] [expr {$y_diode + 85}]
    foreach sx [list [expr {$xc - 1258}] [expr {$xc + 1258}]] {
        rect m1 [expr {$sx - 23}] [expr {$y_diode - 169}] [expr {$sx + 23}] [expr {$y_diode - 115}]
    }
}
set tap_top [expr {[row_y [expr {$i + 1}]] - 243 + 74}]

# vss rail
rect m3 0 0 $vss_rail $height

# bit switches in one row above the diode, each source over its line and the drains joined by a
# metal1 bus below the row. the cells stand 0.27 um apart, the least diffusion spacing; bit 5's
# switch, twice as wide, stands 0.42 um higher so that all the stripes start at one height
set y_switch 5044
set y_bus 4785
for {set bit 0} {$bit < 6} {incr bit} {
    set lx [line_x $bit]
    set xs [expr {$lx + 54}]
    if {$bit == 5} {
        both_place switch5 switch$bit $xs [expr {$y_switch + 84}]
        set pad_lo 253
        set y_gate 5460
    } else {
        both_place switch switch$bit $xs $y_switch
        set pad_lo 85
        set y_gate 5350
    }
    set y_rise($bit) $y_gate
    both_rect m3 [expr {$lx - 30}] [expr {$lowest($bit) - 30}] [expr {$lx + 30}] [expr {$y_switch - 1}]
    both_via1 $lx [expr {$y_switch - 65}]
    both_via2 $lx [expr {$y_switch - 65}]
    both_rect m1 [expr {$xs + 31}] [expr {$y_bus + 25}] [expr {$xs + 77}] [expr {$y_switch - 85}]

    # gate up to a via stack clear of the line's landing
    both_rect m1 [expr {$xs - 29}] [expr {$y_switch + $pad_lo}] [expr {$xs + 29}] [expr {$y_gate + 30}]
    both_via1 $xs $y_gate
    both_via2 $xs $y_gate
}
set bus_end [expr {[line_x 5] + 54 + 77}]
both_rect m1 [expr {$bus_via - 40}] $y_bus $bus_end [expr {$y_bus + 50}]
both_via1 $bus_via [expr {$y_bus + 25}]
both_via2 $bus_via [expr {$y_bus + 25}]

# return line down to the drain pin at 3 um from the centre line
# it runs 9 um from the nearest bit line. beside the line of bit 0, 2.5 um away, it coupled
# 0.66 fF more into that node, which floats on the unselected side
set pin_x [expr {$middle - 600}]
both_rect m3 [expr {$return_x - 40}] [expr {$y_bus - 15}] [expr {$bus_via + 40}] [expr {$y_bus + 65}]
both_rect m3 [expr {$return_x - 40}] 20 [expr {$return_x + 40}] [expr {$y_bus + 65}]
both_rect m3 [expr {$return_x - 40}] 20 [expr {$pin_x + 50}] 120
both_rect m3 [expr {$pin_x - 50}] 0 [expr {$pin_x + 50}] 200

# side lines: an lvt pfet from the bias in a well tied to the bias, an nfet to vss below it, gates
# joined between the rows
set xs [expr {$side_line - 72}]
set y_pull $y_switch
set y_pass [expr {$y_switch + 290}]
set y_bias_tap [expr {$y_switch + 560}]
both_place pull side_pull $xs $y_pull
both_place pass side_pass $xs $y_pass
both_rect m1 [expr {$xs - 102}] $tap_top [expr {$xs - 56}] [expr {$y_pull - 73}]
both_via1 [expr {$xs + 79}] [expr {$y_pull - 31}]
both_via1 [expr {$xs + 64}] [expr {$y_pass + 36}]
both_rect m2 [expr {$xs + 45}] [expr {$y_pull - 67}] [expr {$xs + 100}] [expr {$y_pass + 72}]
both_rect poly [expr {$xs - 35}] [expr {$y_pull + 90}] [expr {$xs + 35}] [expr {$y_pass - 150}]
both_rect m1 [expr {$xs - 31}] [expr {$y_pull + 43}] [expr {$xs + 31}] [expr {$y_pass - 105}]
both_rect m1 [expr {$xs - 186}] [expr {$y_pull + 73}] [expr {$xs - 31}] [expr {$y_pull + 125}]
both_via1 [expr {$xs - 150}] [expr {$y_pull + 99}]
both_via2 [expr {$xs - 150}] [expr {$y_pull + 99}]
both_rect m1 [expr {$xs - 87}] [expr {$y_pass + 136}] [expr {$xs - 41}] [expr {$y_bias_tap - 6}]
both_rect nwell [expr {$xs - 300}] [expr {$y_pull + 90}] [expr {$xs + 180}] [expr {$y_bias_tap + 140}]
ntap [expr {$xs - 188}] $y_bias_tap [expr {$xs + 40}] [expr {$y_bias_tap + 68}]
ntap [flip [expr {$xs + 40}]] $y_bias_tap [flip [expr {$xs - 188}]] [expr {$y_bias_tap + 68}]

# side line from the lowest gate to the side pair's drains
set lowest_gate [expr {[row_y 0] + 66}]
both_rect m2 [expr {$side_line - 28}] [expr {$lowest_gate - 36}] [expr {$side_line + 28}] [expr {$y_pull - 31}]

# trim tracks on metal2 from each pin to both switches of its bit
# the tracks are ordered so that no pin's drop meets a switch's rise on metal3
array set slot {3 0 4 1 1 2 5 3 0 4 2 5}
proc track_y {bit} {
    global slot
    return [expr {5850 + $slot($bit) * 100}]
}
proc pin_x_of {bit} {
    return [expr {3410 + $bit * 320}]
}
for {set bit 0} {$bit < 6} {incr bit} {
    set xs [expr {[line_x $bit] + 54}]
    set yt [track_y $bit]
    set px [pin_x_of $bit]
    set left [expr {min($xs, $px) - 28}]
    set right [expr {max([flip $xs], $px) + 28}]
    rect m2 $left [expr {$yt - 28}] $right [expr {$yt + 28}]
    both_rect m3 [expr {$xs - 30}] [expr {$y_rise($bit) - 30}] [expr {$xs + 30}] [expr {$yt + 30}]
    both_via2 $xs $yt
    # trim3's pin drops on the centre line, midway between the rises of bit 5
    if {$bit == 3} {
        set px $middle
    }
    rect m3 [expr {$px - 30}] [expr {$yt - 30}] [expr {$px + 30}] $height
    if {$bit != 4} {
        via2 $px $yt
    }
}
# the trim4 pin lands on the p switch's rise, whose via reaches the track
rect m3 [expr {[pin_x_of 4] - 30}] [expr {[track_y 4] - 40}] [expr {[flip [expr {[line_x 4] + 54}]] + 30}] [expr {[track_y 4] + 40}]

# sign inverter, pfet above nfet with their gates joined between the rows
set inv_tap 6410
set y_inv_n 6610
set y_inv_p 6874
set y_vdd_tap 7380
set x_inv 5460
ptap 100 $inv_tap 5600 [expr {$inv_tap + 68}]
via1 140 [expr {$inv_tap + 34}]
via2 140 [expr {$inv_tap + 34}]
place $cell(inv_n) inv_n $x_inv $y_inv_n
place $cell(inv_p) inv_p $x_inv $y_inv_p
rect m1 [expr {$x_inv - 67}] [expr {$inv_tap + 74}] [expr {$x_inv - 21}] [expr {$y_inv_n - 73}]
rect m1 [expr {$x_inv - 67}] [expr {$y_inv_p + 120}] [expr {$x_inv - 21}] [expr {$y_vdd_tap - 6}]
rect poly [expr {$x_inv - 33}] [expr {$y_inv_n + 90}] [expr {$x_inv + 33}] [expr {$y_inv_p - 136}]
rect m1 [expr {$x_inv - 29}] [expr {$y_inv_n + 43}] [expr {$x_inv + 29}] [expr {$y_inv_p - 89}]
set y_in [expr {($y_inv_n + 89 + $y_inv_p - 135) / 2}]
set trim6_x [expr {$x_inv - 130}]
rect m1 [expr {$x_inv - 166}] [expr {$y_in - 26}] [expr {$x_inv - 29}] [expr {$y_in + 26}]
via1 $trim6_x $y_in
via2 $trim6_x $y_in
via1 [expr {$x_inv + 44}] [expr {$y_inv_n - 31}]
via1 [expr {$x_inv + 44}] [expr {$y_inv_p + 36}]
rect m2 [expr {$x_inv + 18}] [expr {$y_inv_n - 67}] [expr {$x_inv + 70}] [expr {$y_inv_p + 72}]
via2 [expr {$x_inv + 44}] [expr {$y_inv_n - 31}]

# trim6_b to the n side pair and trim6 to the p side pair
set y_sign_b 6450
set y_sign 7050
set x_side_in [expr {$side_line - 72 - 150}]
rect m3 [expr {$x_inv + 14}] [expr {$y_sign_b - 30}] [expr {$x_inv + 74}] [expr {$y_inv_n - 31}]
via2 [expr {$x_inv + 44}] $y_sign_b
rect m2 [expr {$x_side_in - 28}] [expr {$y_sign_b - 28}] [expr {$x_inv + 72}] [expr {$y_sign_b + 28}]
rect m3 [expr {$x_side_in - 30}] [expr {$y_pull + 69}] [expr {$x_side_in + 30}] [expr {$y_sign_b + 30}]
via2 $x_side_in $y_sign_b
rect m2 [expr {$trim6_x - 28}] [expr {$y_sign - 28}] [expr {[flip $x_side_in] + 28}] [expr {$y_sign + 28}]
rect m3 [expr {[flip $x_side_in] - 30}] [expr {$y_pull + 69}] [expr {[flip $x_side_in] + 30}] [expr {$y_sign + 30}]
via2 [flip $x_side_in] $y_sign
rect m3 [expr {$trim6_x - 30}] [expr {$y_in - 30}] [expr {$trim6_x + 30}] $height
via2 $trim6_x $y_sign

# reference: replicas turned on their side over the tap, load and mirror pfets above them
set y_replica 6640
set x_replica_a 900
set x_replica_b 2100
set y_load 7090
set x_load 1300
set x_mirror 2840
place $cell(replica) replica_a $x_replica_a $y_replica 90
place $cell(replica) replica_b $x_replica_b $y_replica 90
place $cell(load) load $x_load $y_load
place $cell(mirror) mirror $x_mirror $y_load
foreach x [list $x_replica_a $x_replica_b] {
    foreach dx {-300 0 300} {
        rect m1 [expr {$x + $dx - 30}] [expr {$inv_tap + 74}] [expr {$x + $dx + 30}] [expr {$y_replica - 56}]
    }
    rect m1 [expr {$x - 130}] [expr {$y_replica + 56}] [expr {$x - 70}] [expr {$y_load - 205}]
}

# load diode: drains down to the gate bar, sources up to the vdd tap
rect m1 [expr {$x_load - 870}] [expr {$y_load - 251}] [expr {$x_mirror + 483}] [expr {$y_load - 205}]
for {set j 0} {$j <= 7} {incr j} {
    set sx [expr {$x_load - 903 + $j * 258}]
    if {$j % 2 == 1} {
        rect m1 [expr {$sx - 23}] [expr {$y_load - 205}] [expr {$sx + 23}] [expr {$y_load - 164}]
    } else {
        rect m1 [expr {$sx - 23}] [expr {$y_load + 236}] [expr {$sx + 23}] [expr {$y_vdd_tap - 6}]
    }
}
foreach dx {-516 0 516} {
    set sx [expr {$x_mirror + $dx}]
    rect m1 [expr {$sx - 23}] [expr {$y_load + 236}] [expr {$sx + 23}] [expr {$y_vdd_tap - 6}]
}

# bias: mirror drains down to the side pairs' wells and to the local diode
set y_bias [expr {$y_bias_tap + 34}]
set x_bias_tap [expr {$side_line - 72 - 52}]
foreach dx {-258 258} {
    via1 [expr {$x_mirror + $dx}] [expr {$y_load + 36}]
}
rect m2 [expr {$x_mirror - 284}] [expr {$y_load}] [expr {$x_mirror + 284}] [expr {$y_load + 72}]
via2 $x_mirror [expr {$y_load + 36}]
rect m3 [expr {$x_mirror - 30}] $y_bias [expr {$x_mirror + 30}] [expr {$y_load + 36}]
via2 $x_mirror $y_bias
rect m2 [expr {$x_bias_tap - 26}] [expr {$y_bias - 28}] [flip [expr {$x_bias_tap - 26}]] [expr {$y_bias + 28}]
both_via1 $x_bias_tap $y_bias
rect m2 [expr {$middle - 28}] [expr {$y_diode + 108}] [expr {$middle + 28}] $y_bias
via1 $middle [expr {$y_diode + 108}]

# tail lines from the left edge to the replica gates
set y_nbt $y_replica
set y_nbt_sw [expr {$y_replica + 200}]
rect m2 0 [expr {$y_nbt - 28}] [expr {$x_replica_a + 500}] [expr {$y_nbt + 28}]
via1 [expr {$x_replica_a + 484}] $y_nbt
rect m2 0 [expr {$y_nbt_sw - 28}] [expr {$x_replica_b + 512}] [expr {$y_nbt_sw + 28}]
rect m2 [expr {$x_replica_b + 456}] $y_nbt [expr {$x_replica_b + 512}] [expr {$y_nbt_sw + 28}]
via1 [expr {$x_replica_b + 484}] $y_nbt

# vdd well, tap, and the bar out to the vdd rail on the right edge
rect nwell 300 [expr {$y_load - 264}] 3200 7500
rect nwell 3200 [expr {$y_inv_p - 148}] 5700 7500
ntap 400 $y_vdd_tap 5600 [expr {$y_vdd_tap + 68}]
rect m1 5600 [expr {$y_vdd_tap - 6}] [expr {$width - 100}] [expr {$y_vdd_tap + 74}]
via1 [expr {$width - 120}] [expr {$y_vdd_tap + 34}]
via2 [expr {$width - 120}] [expr {$y_vdd_tap + 34}]
set vdd_rail [expr {$width - 240}]
rect m3 $vdd_rail 0 $width $height

# ports, on metal of this cell
pin vss m3 0 0 $vss_rail $height
pin vdd m3 $vdd_rail 0 $width $height
pin drain_n m3 [expr {$pin_x - 50}] 0 [expr {$pin_x + 50}] 200
pin drain_p m3 [flip [expr {$pin_x + 50}]] 0 [flip [expr {$pin_x - 50}]] 200
pin nbt m2 0 [expr {$y_nbt - 28}] 200 [expr {$y_nbt + 28}]
pin nbt_sw m2 0 [expr {$y_nbt_sw - 28}] 200 [expr {$y_nbt_sw + 28}]
for {set bit 0} {$bit < 6} {incr bit} {
    set px [pin_x_of $bit]
    pin trim$bit m3 [expr {$px - 30}] [expr {$height - 200}] [expr {$px + 30}] $height
}
pin trim6 m3 [expr {$trim6_x - 30}] [expr {$height - 200}] [expr {$trim6_x + 30}] $height

gds write $out_dir/trim_dac.gds
quit -noprompt
