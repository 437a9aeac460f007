# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rawiqmodulator.tcl
# reads the drawn blocks from build/layout and writes build/layout/rawiqmodulator.gds and its lef.
# coordinates are magic internal units of 5 nm, with x from the core's centre line and y from the
# core's bottom edge; the cell's lower-left corner is moved to the origin as each shape is drawn

if {![info exists out_dir]} {
    set out_dir build/layout
}
file mkdir $out_dir
units internal
drc off

# blocks, kept as their own gds
gds readonly true
gds noduplicates true
foreach block {iq_core lo_buffer output_follower bias_mirror trim_dac} {
    gds read $out_dir/$block.gds
}

load rawiqmodulator -silent
units internal

# block outlines
set core_half 17125
set core_height 18800
set buffer_width 16010
set buffer_height 13840
set follower_half 3600
set follower_height 11000
set mirror_half 5250
set mirror_height 6700
set dac_width 8800
set dac_height 7600

# floorplan
set gap 800
set buffer_inner [expr {$core_half + $gap}]
set buffer_outer [expr {$buffer_inner + $buffer_width}]
# the buffer's outputs sit midway between the core's lo pins, so both legs jog alike
set buffer_y 9220
set follower_y $core_height
set mirror_y [expr {-$mirror_height}]
# each trim dac stands 2 um above the core, with its drain pins right over the core's own
set dac_x -16400
set dac_y [expr {$core_height + 400}]

# rings: vss inside, vdd outside, horizontal sides on metal2 and vertical sides on metal3
set ring 1200
set ring_gap 300
set inner_left [expr {-$buffer_outer - 400 - $ring}]
set outer_left [expr {$inner_left - $ring_gap - $ring}]
set inner_bottom [expr {$mirror_y - 400 - $ring}]
set outer_bottom [expr {$inner_bottom - $ring_gap - $ring}]
set inner_top [expr {$follower_y + $follower_height - 400}]
set outer_top [expr {$inner_top + $ring + $ring_gap}]
set cell_top [expr {$outer_top + $ring}]

set ox [expr {-$outer_left}]
set oy [expr {-$outer_bottom}]

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box values [expr {min($x1, $x2) + $ox}] [expr {min($y1, $y2) + $oy}] [expr {max($x1, $x2) + $ox}] [expr {max($y1, $y2) + $oy}]
    paint $layer
}

# the q side is the i side turned over about the centre line
proc mx {side x} {
    return [expr {$side eq "q" ? -$x : $x}]
}

proc srect {side layer x1 y1 x2 y2} {
    rect $layer [mx $side $x1] $y1 [mx $side $x2] $y2
}

proc via2 {x y} {
    global ox oy
    box values [expr {$x - 28 + $ox}] [expr {$y - 28 + $oy}] [expr {$x + 28 + $ox}] [expr {$y + 28 + $oy}]
    sky130::via2_draw
}

proc via3 {x y} {
    global ox oy
    box values [expr {$x - 40 + $ox}] [expr {$y - 40 + $oy}] [expr {$x + 40 + $ox}] [expr {$y + 40 + $oy}]
    sky130::via3_draw
}

# via2 cuts over the whole overlap of a metal2 and a metal3 area
proc via2_field {x1 y1 x2 y2} {
    rect via2 [expr {min($x1, $x2) + 40}] [expr {min($y1, $y2) + 40}] [expr {max($x1, $x2) - 40}] [expr {max($y1, $y2) - 40}]
}

proc place {cell name x y {orient 0}} {
    global ox oy
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [expr {$x + $ox}] [expr {$y + $oy}]
    } else {
        getcell $cell $orient child 0 0 parent [expr {$x + $ox}] [expr {$y + $oy}]
    }
    identify $name
}

proc pin {name layer class use x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
    port use $use
}

# ---- blocks
place iq_core xcore 0 0
place lo_buffer xlbi [expr {-$buffer_outer}] $buffer_y
# the q buffer is the same cell turned over, so its lo pins face the right edge
place lo_buffer xlbq $buffer_outer $buffer_y h
place output_follower xout [expr {-$follower_half}] $follower_y
place bias_mirror xbias [expr {-$mirror_half}] $mirror_y
place trim_dac xtrim_i $dac_x $dac_y
place trim_dac xtrim_q [expr {-$dac_x}] $dac_y h

# ---- lo buffer outputs to the core's lo pins
# each leg leaves the buffer on its 1 um output, jogs 1.65 um in the gap and enters the core
# on the pin's 0.4 um width; p jogs down and n up by the same length
set jog_x [expr {-$buffer_inner + 200}]
foreach side {i q} {
    foreach out_y {15510 16770} pin_y {15180 17100} {
        srect $side m2 [expr {-$buffer_inner - 100}] [expr {$out_y - 100}] [expr {$jog_x + 60}] [expr {$out_y + 100}]
        srect $side m2 [expr {$jog_x - 60}] [expr {min($out_y, $pin_y) - 100}] [expr {$jog_x + 60}] [expr {max($out_y, $pin_y) + 100}]
        srect $side m2 [expr {$jog_x - 60}] [expr {$pin_y - 40}] [expr {-$core_half + 100}] [expr {$pin_y + 40}]
    }
}

# ---- summing pins to the follower inputs, each leg jogged 1.375 um towards the centre line
foreach side {i q} {
    srect $side m3 -740 18640 -385 18880
}

# ---- tail lines straight up from the mirror into the core
# the mirror's nbt leaves 1 um right of the core's and its nbt_sw 5 um left, crossing nbt and nbs,
# so nbt jogs on metal3 and nbt_sw crosses on metal4 just below the shared vss rail
rect m3 -440 -240 -160 -160
rect m3 -440 -240 -360 40
set y_cross -600
via3 -600 $y_cross
rect m4 -645 [expr {$y_cross - 45}] 445 [expr {$y_cross + 45}]
via3 400 $y_cross
rect m3 360 [expr {$y_cross - 40}] 440 40

# ---- sink lines to both lo buffers and the followers
# each trunk is tied on the centre line and runs on metal4 below the core to both buffers, so that
# the i and q buffers see mirror-image routes. the climbs to the followers are equal in length
set y_nbs -1200
set y_nbs_sw -4080
set y_nbs_sw_jog -2400
set nbs_to_buffer [expr {-$buffer_outer + 7453}]
set nbs_sw_to_buffer [expr {-$buffer_outer + 9743}]
set climb_x [expr {-$core_half - 240}]
set follower_nbs_y 27240
set follower_nbs_sw_y 24360

# nbs from the mirror's strap across to the centre line
rect m3 -50 [expr {$y_nbs - 40}] 240 [expr {$y_nbs + 40}]
via3 0 $y_nbs
# nbs_sw over on metal4 and down the centre line on metal3
via3 600 $y_nbs_sw_jog
rect m4 -45 [expr {$y_nbs_sw_jog - 45}] 645 [expr {$y_nbs_sw_jog + 45}]
via3 0 $y_nbs_sw_jog
rect m3 -40 $y_nbs_sw 40 $y_nbs_sw_jog
via3 0 $y_nbs_sw

foreach y [list $y_nbs $y_nbs_sw] reach [list $nbs_to_buffer $nbs_sw_to_buffer] {
    rect m4 [expr {$reach - 80}] [expr {$y - 80}] [expr {-$reach + 80}] [expr {$y + 80}]
    foreach side {i q} {
        via3 [mx $side $reach] $y
        srect $side m3 [expr {$reach - 40}] $y [expr {$reach + 40}] [expr {$buffer_y + 200}]
    }
}

# climbs in the gaps beside the core, nbs on the i side and nbs_sw on the q side
foreach side {i q} y [list $y_nbs $y_nbs_sw] top [list $follower_nbs_y $follower_nbs_sw_y] {
    via3 [mx $side $climb_x] $y
    srect $side m3 [expr {$climb_x - 40}] $y [expr {$climb_x + 40}] $top
    via3 [mx $side $climb_x] $top
    srect $side m4 [expr {$climb_x - 45}] [expr {$top - 45}] [expr {-$follower_half - 55}] [expr {$top + 45}]
    via3 [mx $side [expr {-$follower_half - 100}]] $top
    srect $side m3 [expr {-$follower_half - 150}] [expr {$top - 80}] [expr {-$follower_half + 100}] [expr {$top + 80}]
}

# ---- trim dacs
# drain pins: the core's metal-4 pins rise straight into the dac's metal-3 pins
foreach side {i q} {
    foreach x {-12600 -11400} {
        srect $side m4 [expr {$x - 40}] [expr {$core_height - 400}] [expr {$x + 40}] [expr {$dac_y + 140}]
        via3 [mx $side $x] [expr {$dac_y + 100}]
    }
}

# tail lines from the mirror's own straps over metal-4 trunks below the core, and up the gaps beside it
# on metal 3 to the dacs' left edges. nbt's trunk stops short of nbt_sw's climb
set dac_nbt_y [expr {$dac_y + 6640}]
set dac_nbt_sw_y [expr {$dac_y + 6840}]
foreach {strap_x trunk_y climb_x pin_y} [list -200 -1800 [expr {-$core_half - 440}] $dac_nbt_y \
        -600 -3000 [expr {-$core_half - 640}] $dac_nbt_sw_y] {
    via3 $strap_x $trunk_y
    rect m4 [expr {$climb_x - 45}] [expr {$trunk_y - 45}] [expr {-$climb_x + 45}] [expr {$trunk_y + 45}]
    foreach side {i q} {
        via3 [mx $side $climb_x] $trunk_y
        srect $side m3 [expr {$climb_x - 40}] [expr {$trunk_y - 40}] [expr {$climb_x + 40}] [expr {$pin_y + 40}]
        via2 [mx $side $climb_x] $pin_y
        srect $side m2 [expr {$climb_x - 40}] [expr {$pin_y - 40}] [expr {$dac_x + 150}] [expr {$pin_y + 40}]
    }
}

# vss rail up to the inner ring's top side; vdd's rail abuts the follower's vdd strap at x -7600
foreach side {i q} {
    srect $side m3 $dac_x [expr {$dac_y + $dac_height - 200}] [expr {$dac_x + 240}] [expr {$inner_top + $ring}]
    srect $side via2 [expr {$dac_x + 40}] [expr {$inner_top + 40}] [expr {$dac_x + 200}] [expr {$inner_top + $ring - 40}]
}

# ---- supply rings
set outer_right [expr {-$outer_left}]
foreach {left bottom top} [list $inner_left $inner_bottom [expr {$inner_top + $ring}] $outer_left $outer_bottom $cell_top] {
    set right [expr {-$left}]
    rect m2 $left $bottom $right [expr {$bottom + $ring}]
    rect m2 $left [expr {$top - $ring}] $right $top
    foreach x [list $left [expr {$right - $ring}]] {
        rect m3 $x $bottom [expr {$x + $ring}] $top
        via2_field $x $bottom [expr {$x + $ring}] [expr {$bottom + $ring}]
        via2_field $x [expr {$top - $ring}] [expr {$x + $ring}] $top
    }
}

# ---- vss returns
# the sink lines are referred to the mirror's ground at the core's centre, and 10 mV of return drop
# at a lo buffer or follower sink costs about 10 % of its current. so a metal2 plate joins the core's
# rail end to the whole of the buffer's vss rail, and a metal3 column rises from the vss pin through
# the plate and the buffer's load end to the ring's top side, metal2 and metal4 over the followers
set column_x1 -22000
set column_x2 -18000
set column_top_x1 -19560
set plate_top [expr {$buffer_y + 40}]
set inner_top_side [expr {$inner_top + $ring}]
foreach side {i q} {
    srect $side m2 $inner_left 0 [expr {-$buffer_inner}] $plate_top
    srect $side m2 [expr {-$buffer_inner}] 0 [expr {-$core_half + 200}] 800
    srect $side via2 [expr {$inner_left + 40}] 40 [expr {$inner_left + $ring - 40}] [expr {$plate_top - 40}]

    srect $side m3 $column_x1 $outer_bottom $column_x2 [expr {$buffer_y + 400}]
    srect $side m3 $column_top_x1 $buffer_y $column_x2 $inner_top_side
    srect $side via2 [expr {$column_x1 + 40}] [expr {$inner_bottom + 40}] [expr {$column_x2 - 40}] [expr {$inner_bottom + $ring - 40}]
    srect $side via2 [expr {$column_x1 + 40}] 40 [expr {$column_x2 - 40}] [expr {$buffer_y + 360}]
    srect $side via2 [expr {$column_top_x1 + 40}] [expr {$inner_top + 40}] [expr {$column_x2 - 40}] [expr {$inner_top_side - 40}]
    srect $side via3 [expr {$column_top_x1 + 40}] [expr {$inner_top + 40}] [expr {$column_x2 - 40}] [expr {$inner_top_side - 40}]

    # metal2 to metal4 above the follower, clear of its own metal3
    srect $side m3 -3200 [expr {$inner_top + 500}] -1600 $inner_top_side
    srect $side via2 -3160 [expr {$inner_top + 540}] -1640 [expr {$inner_top_side - 40}]
    srect $side via3 -3160 [expr {$inner_top + 540}] -1640 [expr {$inner_top_side - 40}]
}
rect m4 $column_top_x1 $inner_top [expr {-$column_top_x1}] $inner_top_side

# the followers' sinks return over 1 um straps at the block's outer ends, so their source buses
# also rise on a strap up the centre line, clear of the summing and output straps, to the ring
set sink_rows [list [expr {$follower_y + 5300}] [expr {$follower_y + 8700}]]
rect m3 -540 [expr {$follower_y + 4200}] 540 $inner_top_side
foreach y $sink_rows {
    rect via2 -100 [expr {$y - 60}] 100 [expr {$y + 60}]
}
rect via2 -500 [expr {$inner_top + 40}] 500 [expr {$inner_top_side - 40}]
rect via3 -500 [expr {$inner_top + 540}] 500 [expr {$inner_top_side - 40}]

# lo buffer vdd rails across the vss ring to the vdd ring
foreach side {i q} {
    set vdd_y [expr {$buffer_y + $buffer_height - 400}]
    srect $side m2 $outer_left $vdd_y [expr {-$buffer_outer + 200}] [expr {$vdd_y + 400}]
    srect $side via2 [expr {$outer_left + 40}] [expr {$vdd_y + 40}] [expr {$outer_left + $ring - 40}] [expr {$vdd_y + 360}]
}

# follower vdd rail, which also feeds the core's vdd pin, out to the vdd ring over the top
# the core and the followers draw 10 mA here, so the straps are wide with vdd pins right above them
rect m3 -200 18600 200 19200
rect via2 -160 18840 160 19160
set strap_x1 -7600
set strap_x2 -5600
foreach side {i q} {
    srect $side m2 $strap_x1 $follower_y [expr {-$follower_half}] [expr {$follower_y + 2000}]
    srect $side m2 [expr {-$follower_half - 100}] $follower_y [expr {-$follower_half + 100}] [expr {$follower_y + 400}]
    srect $side m3 $strap_x1 $follower_y $strap_x2 $cell_top
    srect $side via2 [expr {$strap_x1 + 40}] [expr {$follower_y + 40}] [expr {$strap_x2 - 40}] [expr {$follower_y + 1960}]
    srect $side via2 [expr {$strap_x1 + 40}] [expr {$outer_top + 40}] [expr {$strap_x2 - 40}] [expr {$cell_top - 40}]
}

# follower vss rail lies on the inner ring's top side

# bias mirror vdd rail down across the vss ring to the vdd ring
foreach side {i q} {
    srect $side m3 -3200 $outer_bottom -1600 [expr {$mirror_y + 400}]
    srect $side via2 -3160 [expr {$mirror_y + 40}] -1640 [expr {$mirror_y + 360}]
    srect $side via2 -3160 [expr {$outer_bottom + 40}] -1640 [expr {$outer_bottom + $ring - 40}]
}

# ---- signal pins on the cell's edges
# lo inputs straight out from the buffers on metal4
foreach side {i q} p_name {loi_p loq_p} n_name {loi_n loq_n} {
    foreach name [list $p_name $n_name] local_y {11080 2760} {
        set y [expr {$buffer_y + $local_y}]
        srect $side m4 $outer_left [expr {$y - 100}] [expr {-$buffer_outer + 700}] [expr {$y + 100}]
    }
}

# baseband, reference and range select straight down to the bottom edge on metal3
foreach side {i q} {
    foreach x {-16325 -15925} {
        srect $side m3 [expr {$x - 40}] $outer_bottom [expr {$x + 40}] 100
    }
}
rect m3 580 $outer_bottom 660 [expr {$mirror_y + 100}]
rect m3 3800 $outer_bottom 3880 [expr {$mirror_y + 100}]

# range select on to the core's range_hi pin, right of the mirror, over a jog below the mirror
set core_range_x 6370
set range_jog_y [expr {$mirror_y - 200}]
via2 3840 $range_jog_y
rect m2 3800 [expr {$range_jog_y - 40}] [expr {$core_range_x + 40}] [expr {$range_jog_y + 40}]
via2 $core_range_x $range_jog_y
rect m3 [expr {$core_range_x - 40}] [expr {$range_jog_y - 40}] [expr {$core_range_x + 40}] 100

# trim codes straight up from the dacs to the top edge
set trim_x0 [expr {$dac_x + 3410}]
foreach side {i q} {
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [expr {$trim_x0 + 320 * $bit}]
        srect $side m3 [expr {$x - 30}] [expr {$dac_y + $dac_height - 200}] [expr {$x + 30}] $cell_top
    }
}

# outputs straight up to the top edge
foreach x {-705 705} {
    rect m3 [expr {$x - 80}] [expr {$follower_y + $follower_height - 100}] [expr {$x + 80}] $cell_top
}

# ---- ports
proc edge_pin {name layer class x1 y1 x2 y2} {
    pin $name $layer $class signal $x1 $y1 $x2 $y2
}
foreach {name y} [list loi_p [expr {$buffer_y + 11080}] loi_n [expr {$buffer_y + 2760}]] {
    edge_pin $name m4 input $outer_left [expr {$y - 100}] [expr {$outer_left + 200}] [expr {$y + 100}]
}
foreach {name y} [list loq_p [expr {$buffer_y + 11080}] loq_n [expr {$buffer_y + 2760}]] {
    edge_pin $name m4 input [expr {$outer_right - 200}] [expr {$y - 100}] $outer_right [expr {$y + 100}]
}
foreach {name x} {bbi_p -16325 bbi_n -15925 bbq_p 16325 bbq_n 15925 iref 620 range_hi 3840} {
    edge_pin $name m3 input [expr {$x - 40}] $outer_bottom [expr {$x + 40}] [expr {$outer_bottom + 200}]
}
foreach side {i q} {
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [mx $side [expr {$trim_x0 + 320 * $bit}]]
        edge_pin trim_$side$bit m3 input [expr {$x - 30}] [expr {$cell_top - 200}] [expr {$x + 30}] $cell_top
    }
}
foreach {name x} {out_p -705 out_n 705} {
    edge_pin $name m3 output [expr {$x - 80}] [expr {$cell_top - 200}] [expr {$x + 80}] $cell_top
}
# supplies on the vdd ring's corners and over the follower straps, and at the foot of each vss column
foreach side {i q} {
    set x1 [mx $side $strap_x1]
    set x2 [mx $side $strap_x2]
    pin vdd m2 inout power [expr {min($x1, $x2)}] $outer_top [expr {max($x1, $x2)}] $cell_top
    set x1 [mx $side [expr {$outer_left + $ring}]]
    set x2 [mx $side [expr {$outer_left + 3 * $ring}]]
    pin vdd m2 inout power [expr {min($x1, $x2)}] $outer_bottom [expr {max($x1, $x2)}] [expr {$outer_bottom + $ring}]
    set x1 [mx $side $column_x1]
    set x2 [mx $side $column_x2]
    pin vss m3 inout ground [expr {min($x1, $x2)}] $outer_bottom [expr {max($x1, $x2)}] [expr {$outer_bottom + 200}]
}

gds write $out_dir/rawiqmodulator.gds
lef write $out_dir/rawiqmodulator.lef -pinonly
quit -noprompt
