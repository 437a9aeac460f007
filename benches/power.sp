power: supply power in both ranges, range_hi high, low and high again
.include ../spice/iq_core.spice
.include ../spice/rawiqmodulator.spice
.include stimulus.inc

* range pin, 100 ps edges through 1 kohm
vrange range_src 0 pwl(0 {vdd} 75n {vdd} 75.1n 0 150n 0 150.1n {vdd})
rrange range_src range_hi 1k

.control
set num_threads=1
save v(vdd) i(vsup) v(range_hi) i(vload)
tran 5p 225n 0 5p
write power.raw v(vdd) i(vsup) v(range_hi) i(vload)
.endc
.end
