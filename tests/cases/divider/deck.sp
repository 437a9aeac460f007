divider: a resistor pair from the netlist with a load from an include
.param rload=2k
.include load.inc

vsup top 0 {vdd}
xdivider top mid 0 divider

.control
op
let mid_v = v(mid)
let ratio = v(mid) / v(top)
print mid_v ratio
.endc
.end
