top_tx: assembled top cell from its extraction, full range, lo 2.4 ghz, 40 mhz tone
* the drawn wires between blocks come with the extraction, so the wire estimates stay out
.include sources.inc

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi rawiqmodulator

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

.control
set num_threads=1
save v(out_p) v(out_n) v(bbi_p) v(bbi_n)
tran 2p 75n 0 2p
write tx.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n)
.endc
.end
