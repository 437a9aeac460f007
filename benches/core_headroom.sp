core_headroom: labelled nets of the core at the baseband trough, full range, lo 2.8 ghz
.include ../spice/iq_core.spice
.include open_top.inc

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

.control
set num_threads=1

* i baseband held at its trough, p side low and n side high
alterparam fbb=1meg
alterparam bb_phase=180
alterparam fmhz=2800
reset

* only nets that the core labels, the drains at its own pins
save v(xcore.xi.source_p) v(xcore.xi.source_n) v(drain_ip) v(drain_in)
save v(xcore.xq.source_p) v(xcore.xq.source_n) v(drain_qp) v(drain_qn)
save v(sum_p) v(sum_n)

* last nanosecond, about three lo periods
tran 2p 6n 5n 2p

* lowest and highest of each pair at every time point
let sum_low = min(v(sum_p), v(sum_n))
let i_drain_high = max(v(drain_ip), v(drain_in))
let q_drain_high = max(v(drain_qp), v(drain_qn))
let i_source_low = min(v(xcore.xi.source_p), v(xcore.xi.source_n))
let q_source_low = min(v(xcore.xq.source_p), v(xcore.xq.source_n))

* tails, from the transconductor source to vss
let tail_vds_min_v = min(vecmin(i_source_low), vecmin(q_source_low))

* transconductors, drain to source of each side
let i_gm_p = v(drain_ip) - v(xcore.xi.source_p)
let i_gm_n = v(drain_in) - v(xcore.xi.source_n)
let q_gm_p = v(drain_qp) - v(xcore.xq.source_p)
let q_gm_n = v(drain_qn) - v(xcore.xq.source_n)
let gm_vds_min_v = min(min(vecmin(i_gm_p), vecmin(i_gm_n)), min(vecmin(q_gm_p), vecmin(q_gm_n)))

* switches, every quad device runs from a summing node to a common source
let switch_vds_min_v = min(vecmin(sum_low - i_drain_high), vecmin(sum_low - q_drain_high))

print tail_vds_min_v gm_vds_min_v switch_vds_min_v
.endc
.end
