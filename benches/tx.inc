* one 2.4 ghz run, range pin held at range_v
.include ../spice/iq_core.spice
.include ../spice/rawiqmodulator.spice
.include stimulus.inc

vrange range_src 0 {range_v}
rrange range_src range_hi 1k

.control
set num_threads=1
save v(out_p) v(out_n) v(bbi_p) v(bbi_n)
tran 5p 75n 0 5p
write tx.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n)
.endc
