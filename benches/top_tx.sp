top_tx: assembled top cell from its extraction, full range, lo 2.4 ghz, 40 mhz tone
* the drawn wires between blocks come with the extraction, so the wire estimates stay out
.include sources.inc

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 rawiqmodulator

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

.control
set num_threads=1
save v(out_p) v(out_n) v(bbi_p) v(bbi_n)
tran 5p 75n 0 5p
write tx.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n)
.endc
.end
