core_return: i and q cells' dc transconductance on the core's resistance extraction, both ranges
* the dc transfer from i alone and then from q alone, with every switch held, gives each cell's
* transconductance at the summing nodes. Its tails' current sets it, so a drop in one cell's ground
* return shows as a difference between the two
.include ../spice/lo_buffer.spice
.include ../spice/bias_mirror.spice
.include ../spice/output_follower.spice
.include ../spice/trim_dac.spice
.include ../spice/rawiqmodulator.spice
.include stimulus.inc

.param range_v={vdd} hold=1.5m bb_amp=0
vrange range_src 0 {range_v}
rrange range_src range_hi 1k

* the switches held by a current pair at each lo buffer output
ihold_ip xdut.lbi_p 0 {hold}
ihold_in 0 xdut.lbi_n {hold}
ihold_qp xdut.lbq_p 0 {hold}
ihold_qn 0 xdut.lbq_n {hold}

* test currents across each baseband pair, whose 500 ohm sources turn them into a differential input
istep_i bbi_n bbi_p 0
istep_q bbq_n bbq_p 0

.control
set num_threads=1

* small-signal dc transfer from each cell's input to the summing nodes, full range and then low
tf v(xdut.sum_p, xdut.sum_n) istep_i
let gain_i = transfer_function
set gain_i = $&gain_i
tf v(xdut.sum_p, xdut.sum_n) istep_q
let return_hi_pct = 100 * (transfer_function / $gain_i - 1)
set return_hi_pct = $&return_hi_pct

alter vrange dc = 0
tf v(xdut.sum_p, xdut.sum_n) istep_i
let gain_i = transfer_function
set gain_i = $&gain_i
tf v(xdut.sum_p, xdut.sum_n) istep_q
let return_lo_pct = 100 * (transfer_function / $gain_i - 1)
let return_hi_pct = $return_hi_pct
print return_hi_pct return_lo_pct
.endc
.end
