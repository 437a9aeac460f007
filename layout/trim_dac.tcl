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
set cell(switch_n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]
set cell(switch_p) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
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
    place $cell($kind) ${name}_p [flip $x] $y
}

# sink column
# each side's fingers stack in one column with every drain stripe under the side's metal3 trunk,
# so that the drain net is the trunk and a via stack a row
set trunk 3000
set row_pitch 420
set row_base 303
proc row_y {i} {
    global row_base row_pitch
    return [expr {$row_base + $i * $row_pitch}]
}

# rows from the bottom: kind, bit
set rows {bit0 0 bit1 1 single 2 finger 3 finger 4 finger 4 finger 5 finger 5 finger 5 finger 5}

# gate lines on metal2, each straight down from its switch
set switch_pitch 360
set switch_first 520
proc switch_x {k} {
    global switch_pitch switch_first
    return [expr {$switch_first + $k * $switch_pitch}]
}
proc gate_x {k} {
    return [expr {[switch_x $k] + 79}]
}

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
            set xc $trunk
            set sources [list [expr {$xc - 1258}] [expr {$xc + 1258}]]
            set pad_lo 85
            set pad_hi 131
            set pad_left [expr {$xc - 1225}]
            set stripe_lo -115
            # one gate bar over both fingers, clear of the drain stripe below it
            both_rect m1 [expr {$xc - 1225}] [expr {$y + 85}] [expr {$xc + 1225}] [expr {$y + 131}]
        }
        single {
            set xc [expr {$trunk - 629}]
            set sources [list [expr {$xc - 629}]]
            set pad_lo 85
            set pad_hi 131
            set pad_left [expr {$xc - 596}]
            set stripe_lo -115
        }
        bit1 {
            set xc [expr {$trunk - 1249}]
            set sources [list [expr {$xc - 1249}]]
            set pad_lo 85
            set pad_hi 131
            set pad_left [expr {$xc - 1216}]
            set stripe_lo -115
        }
        bit0 {
            set xc [expr {$trunk - 1249}]
            set sources [list [expr {$xc - 1249}]]
            set pad_lo 43
            set pad_hi 89
            set pad_left [expr {$xc - 1216}]
            set stripe_lo -73
        }
    }
    both_place $kind row$i $xc $y

    # sources down to the tap strip, drain up to the trunk
    foreach sx $sources {
        both_rect m1 [expr {$sx - 23}] [expr {$y - 169}] [expr {$sx + 23}] [expr {$y + $stripe_lo}]
    }
    both_via1 $trunk [expr {$y - 31}]
    both_via2 $trunk [expr {$y - 31}]

    # gate bar out to its line where the line lies beyond the pads
    set gx [gate_x $bit]
    if {$gx < $pad_left + 40} {
        both_rect m1 [expr {$gx - 36}] [expr {$y + $pad_lo}] [expr {$pad_left + 10}] [expr {$y + $pad_hi}]
    }
    both_via1 $gx [expr {$y + ($pad_lo + $pad_hi) / 2}]
    if {![info exists lowest($bit)]} {
        set lowest($bit) [expr {$y + ($pad_lo + $pad_hi) / 2}]
    }
    incr i
}
set top_row [row_y [expr {$i - 1}]]

# trunks, and their drop to the pins 3 um either side of the centre line
set pin_x [expr {$middle - 600}]
both_rect m3 [expr {$trunk - 30}] 170 [expr {$trunk + 30}] [expr {$top_row + 2}]
both_rect m3 [expr {$trunk - 38}] 170 [expr {$pin_x + 50}] 306
both_rect m3 [expr {$pin_x - 50}] 0 [expr {$pin_x + 50}] 306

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

# vss rail
rect m3 0 0 $vss_rail $height

# switches: an inverter from the side line for each bit, and one from the bias for the side line
# the pfets are lvt in a well tied to the bias, nfets below them, gates joined between the rows
set y_switch_n 4880
set y_switch_p 5170
set y_side_bar 5370
set y_bias_tap 5440
set tap_top [expr {[row_y 11] - 243 + 74}]
for {set k 0} {$k < 7} {incr k} {
    set xs [switch_x $k]
    both_place switch_n switch${k}_nfet $xs $y_switch_n
    both_place switch_p switch${k}_pfet $xs $y_switch_p

    # nfet source to the tap strip, drains joined on metal2
    both_rect m1 [expr {$xs - 102}] $tap_top [expr {$xs - 56}] [expr {$y_switch_n - 73}]
    both_via1 [expr {$xs + 79}] [expr {$y_switch_n - 31}]
    both_via1 [expr {$xs + 64}] [expr {$y_switch_p + 36}]
    both_rect m2 [expr {$xs + 45}] [expr {$y_switch_n - 67}] [expr {$xs + 100}] [expr {$y_switch_p + 72}]

    # gates joined, control in from the left through a via stack
    both_rect poly [expr {$xs - 35}] [expr {$y_switch_n + 90}] [expr {$xs + 35}] [expr {$y_switch_p - 150}]
    both_rect m1 [expr {$xs - 31}] [expr {$y_switch_n + 43}] [expr {$xs + 31}] [expr {$y_switch_p - 105}]
    both_rect m1 [expr {$xs - 186}] [expr {$y_switch_n + 73}] [expr {$xs - 31}] [expr {$y_switch_n + 125}]
    both_via1 [expr {$xs - 150}] [expr {$y_switch_n + 99}]
    both_via2 [expr {$xs - 150}] [expr {$y_switch_n + 99}]

    # pfet source up to the side bar, or for the side switch up to the bias tap
    if {$k < 6} {
        both_rect m1 [expr {$xs - 87}] [expr {$y_switch_p + 136}] [expr {$xs - 41}] [expr {$y_side_bar - 25}]
    } else {
        both_rect m1 [expr {$xs - 87}] [expr {$y_switch_p + 136}] [expr {$xs - 41}] [expr {$y_bias_tap - 6}]
    }
}

# side bar over the bit switches' pfet sources, fed from the side switch's drains
set side_x [switch_x 6]
both_rect m1 [expr {[switch_x 0] - 100}] [expr {$y_side_bar - 25}] [expr {[switch_x 5] - 20}] [expr {$y_side_bar + 25}]
both_rect m2 [expr {$side_x + 45}] [expr {$y_switch_p + 72}] [expr {$side_x + 100}] [expr {$y_side_bar + 35}]
both_rect m2 [expr {[switch_x 5] - 58}] [expr {$y_side_bar - 25}] [expr {$side_x + 100}] [expr {$y_side_bar + 35}]
both_via1 [expr {[switch_x 5] - 30}] $y_side_bar

# bias well and its tap
both_rect nwell 300 4970 [expr {$side_x + 180}] 5580
ntap [expr {[switch_x 0] - 100}] $y_bias_tap [expr {$side_x + 40}] [expr {$y_bias_tap + 68}]
ntap [flip [expr {$side_x + 40}]] $y_bias_tap [flip [expr {[switch_x 0] - 100}]] [expr {$y_bias_tap + 68}]

# gate lines from the lowest row of each bit up to its switch
for {set k 0} {$k < 6} {incr k} {
    set gx [gate_x $k]
    both_rect m2 [expr {$gx - 28}] [expr {$lowest($k) - 36}] [expr {$gx + 28}] [expr {$y_switch_n - 31}]
}

# control tracks on metal2: trim0_b to trim5_b to both sides, trim6_b to the n side and trim6 to the p side
set track_base 5640
proc track_y {t} {
    global track_base
    return [expr {$track_base + $t * 100}]
}

# inverters, pfets above nfets with their gates joined between the rows
set inverter_pitch 320
proc inverter_x {k} {
    global middle inverter_pitch
    return [expr {$middle + 100 + ($k - 3) * $inverter_pitch}]
}
set y_inv_n 6610
set y_inv_p 6874
set y_vdd_tap 7380
set inv_tap 6410
ptap 100 $inv_tap 5600 [expr {$inv_tap + 68}]
via1 140 [expr {$inv_tap + 34}]
via2 140 [expr {$inv_tap + 34}]
for {set k 0} {$k < 7} {incr k} {
    set x [inverter_x $k]
    place $cell(inv_n) inv${k}_n $x $y_inv_n
    place $cell(inv_p) inv${k}_p $x $y_inv_p
    rect m1 [expr {$x - 67}] [expr {$inv_tap + 74}] [expr {$x - 21}] [expr {$y_inv_n - 73}]
    rect m1 [expr {$x - 67}] [expr {$y_inv_p + 120}] [expr {$x - 21}] [expr {$y_vdd_tap - 6}]
    rect poly [expr {$x - 33}] [expr {$y_inv_n + 90}] [expr {$x + 33}] [expr {$y_inv_p - 136}]
    rect m1 [expr {$x - 29}] [expr {$y_inv_n + 43}] [expr {$x + 29}] [expr {$y_inv_p - 89}]

    # input from its pin on the top edge
    set y_in [expr {($y_inv_n + 89 + $y_inv_p - 135) / 2}]
    rect m1 [expr {$x - 166}] [expr {$y_in - 26}] [expr {$x - 29}] [expr {$y_in + 26}]
    via1 [expr {$x - 130}] $y_in
    via2 [expr {$x - 130}] $y_in
    set pin_top($k) [expr {$x - 130}]

    # output down to its track
    via1 [expr {$x + 44}] [expr {$y_inv_n - 31}]
    via1 [expr {$x + 44}] [expr {$y_inv_p + 36}]
    rect m2 [expr {$x + 18}] [expr {$y_inv_n - 67}] [expr {$x + 70}] [expr {$y_inv_p + 72}]
    via2 [expr {$x + 44}] [expr {$y_inv_n - 31}]
    set t [expr {min($k, 6)}]
    rect m3 [expr {$x + 14}] [track_y $t] [expr {$x + 74}] [expr {$y_inv_n - 31}]
    via2 [expr {$x + 44}] [track_y $t]
}

# tracks and the switch controls down from them
for {set t 0} {$t < 6} {incr t} {
    set x [expr {[switch_x $t] - 150}]
    rect m2 [expr {$x - 28}] [expr {[track_y $t] - 25}] [flip [expr {$x - 28}]] [expr {[track_y $t] + 25}]
    both_rect m3 [expr {$x - 30}] [expr {$y_switch_n + 99}] [expr {$x + 30}] [track_y $t]
    both_via2 $x [track_y $t]
}
set x [expr {$side_x - 150}]
rect m2 [expr {$x - 28}] [expr {[track_y 6] - 25}] [expr {[inverter_x 6] + 72}] [expr {[track_y 6] + 25}]
rect m3 [expr {$x - 30}] [expr {$y_switch_n + 99}] [expr {$x + 30}] [track_y 6]
via2 $x [track_y 6]
rect m2 $pin_top(6) [expr {[track_y 7] - 25}] [flip [expr {$x - 28}]] [expr {[track_y 7] + 25}]
rect m3 [flip [expr {$x + 30}]] [expr {$y_switch_n + 99}] [flip [expr {$x - 30}]] [track_y 7]
via2 [flip $x] [track_y 7]
rect m3 [expr {$pin_top(6) - 30}] [track_y 7] [expr {$pin_top(6) + 30}] $height
via2 $pin_top(6) [track_y 7]

# trim pins down to the inverter inputs
for {set k 0} {$k < 6} {incr k} {
    rect m3 [expr {$pin_top($k) - 30}] [expr {$y_in - 40}] [expr {$pin_top($k) + 30}] $height
}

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

# bias: mirror drains down to the bias wells' taps and to the local diode
set y_bias [expr {$y_bias_tap + 34}]
set x_bias_tap [expr {$side_x + 20}]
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
for {set k 0} {$k < 7} {incr k} {
    pin trim$k m3 [expr {$pin_top($k) - 30}] [expr {$height - 200}] [expr {$pin_top($k) + 30}] $height
}

gds write $out_dir/trim_dac.gds
quit -noprompt
