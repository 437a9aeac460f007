lo_buffer: lo swing at the switch gates of one gilbert cell, lo 2.8 ghz, both ranges
.include ../spice/gilbert_cell.spice
.include ../spice/bias_mirror.spice
.include ../spice/summing_load.spice

.param flo=2.8g lo_amp=0.1 range_v={vdd}
* wire from the buffer's output edge to the switch gates, 12.6 fF of lo route inside the drawn
* core and about 2 fF between the two cells
.param cwire=15f

vsup vdd 0 {vdd}
iref iref 0 50u
vrange range_src 0 {range_v}
rrange range_src range_hi 1k
xbias vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror

* lo, 400 mvpp differential from 50 ohm per side
* the lo starts at its peak, so these steps hold its operating point at the mean to leave the
* coupling capacitors charged as in steady state
vlo_p lo_src_p lo_start_p sin({vdd/2} {lo_amp} {flo} 0 0 90)
vlo_n lo_src_n lo_start_n sin({vdd/2} {lo_amp} {flo} 0 0 270)
vstart_p lo_start_p 0 pulse({-lo_amp} 0 0 1p)
vstart_n lo_start_n 0 pulse({lo_amp} 0 0 1p)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

xdut vdd 0 lo_p lo_n gate_p gate_n nbs nbs_sw lo_buffer
cwire_p gate_p 0 {cwire}
cwire_n gate_n 0 {cwire}

* one switching quad as the load, baseband at its common mode
vbb_p bb_src_p 0 0.85
vbb_n bb_src_n 0 0.85
rbb_p bb_src_p bb_p 500
rbb_n bb_src_n bb_n 500
xcell sum_p sum_n gate_p gate_n bb_p bb_n drain_p drain_n nbt nbt_sw range_hi 0 gilbert_cell
xload vdd sum_p sum_n 0 summing_load

.control
set num_threads=1
save v(gate_p) v(gate_n)

* last nanosecond, about three lo periods
tran 2p 6n 5n 2p
let lo_gate = v(gate_p) - v(gate_n)
let lo_swing_vpp = vecmax(lo_gate) - vecmin(lo_gate)
print lo_swing_vpp

alterparam range_v=0
reset
tran 2p 6n 5n 2p
let lo_gate = v(gate_p) - v(gate_n)
let lo_swing_lo_vpp = vecmax(lo_gate) - vecmin(lo_gate)

print lo_swing_lo_vpp
.endc
.end
