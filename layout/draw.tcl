# drawing procedures of the layout scripts, in magic internal units of 5 nm

if {![info exists out_dir]} {
    set out_dir build/layout
}
file mkdir $out_dir
units internal
drc off

proc rect {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
}

# rect under a name that a script with a rect of its own cannot shadow
proc paint_box {layer x1 y1 x2 y2} {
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

proc via3 {x y} {
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    sky130::via3_draw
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
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# p-tap strip along x, with li and metal1 over it
proc ptap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sky130::subconn_draw
    paint_box li [expr {$x1 - 24}] $y1 [expr {$x2 + 24}] $y2
    box values [expr {$x1 + 20}] $y1 [expr {$x2 - 20}] $y2
    paint mcon
    paint_box m1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
}

# the same along y
proc ptap_y {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sky130::subconn_draw
    paint_box li $x1 [expr {$y1 - 24}] $x2 [expr {$y2 + 24}]
    box values $x1 [expr {$y1 + 20}] $x2 [expr {$y2 - 20}]
    paint mcon
    paint_box m1 [expr {$x1 - 6}] [expr {$y1 - 12}] [expr {$x2 + 6}] [expr {$y2 + 12}]
}

# n-tap strip along x, drawn the same way inside an n-well
proc ntap {x1 y1 x2 y2} {
    paint_box nsd [expr {$x1 - 24}] $y1 [expr {$x2 + 24}] $y2
    paint_box nsc $x1 $y1 $x2 $y2
    paint_box li [expr {$x1 - 24}] $y1 [expr {$x2 + 24}] $y2
    box values [expr {$x1 + 20}] $y1 [expr {$x2 - 20}] $y2
    paint mcon
    paint_box m1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
}

# stripe k and gate finger j of an upright generator cell of a kind, from the
# script's pitch and fingers arrays
proc stripe_x {kind x k} {
    global pitch fingers
    return [expr {$x + ($k * 2 - $fingers($kind)) * $pitch($kind) / 2}]
}

proc finger_x {kind x j} {
    global pitch fingers
    return [expr {$x + ($j * 2 + 1 - $fingers($kind)) * $pitch($kind) / 2}]
}
