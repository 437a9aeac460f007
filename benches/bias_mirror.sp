bias_mirror: tail and sink currents of the modulator's loads, range_hi high, low and high again
.include ../spice/bias_mirror.spice

* supply, reference and range pin, 100 ps edges through 1 kohm
vsup vdd 0 {vdd}
iref iref 0 50u
vrange range_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 110n 0 110.1n {vdd})
rrange range_src range_hi 1k

xdut vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror

* wires from the mirror to the core, the lo buffers and the followers
cw_nbt nbt 0 40f
cw_nbt_sw nbt_sw 0 40f
cw_nbs nbs 0 40f
cw_nbs_sw nbs_sw 0 40f

* gilbert tail segments of both cells, drains held where the transconductor sources sit
vtail_a tail_a 0 0.25
vtail_b tail_b 0 0.25
xtail_ipa tail_a nbt 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_ina tail_a nbt 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_qpa tail_a nbt 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_qna tail_a nbt 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_ipb tail_b nbt_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_inb tail_b nbt_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_qpb tail_b nbt_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_qnb tail_b nbt_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6

* lo buffer tails of the i and q buffers, drains at the pair's common source
vbuffer buffer 0 0.35
xbuffer_ia buffer nbs 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xbuffer_qa buffer nbs 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xbuffer_ib buffer nbs_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xbuffer_qb buffer nbs_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

* follower sinks, drains at the output common mode
vfollower follower 0 0.75
xsink_pa follower nbs 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=18.12 as=21.75 pd=127.9 ps=153.5
xsink_na follower nbs 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=18.12 as=21.75 pd=127.9 ps=153.5
xsink_pb follower nbs_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=10 ad=25.38 as=30.45 pd=177.9 ps=213.5
xsink_nb follower nbs_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=10 ad=25.38 as=30.45 pd=177.9 ps=213.5

.control
set num_threads=1
save i(vtail_a) i(vtail_b) i(vbuffer) i(vfollower) i(vsup)
tran 20p 210n 0 50p

* tail current per gilbert cell, sink current of both buffers and the followers
let tail = -(i(vtail_a) + i(vtail_b)) / 2
let sink = -(i(vbuffer) + i(vfollower))
let supply = -i(vsup)
let fall = 10.05e-9
let rise = 110.05e-9

* settled levels, the last 5 ns before each edge and of the record
let before = (time ge 5e-9) * (time le 10e-9)
let low = (time ge 105e-9) * (time le 110e-9)
let full = time ge 205e-9
let tail_first = mean(tail * before) / mean(before)
let tail_low = mean(tail * low) / mean(low)
let tail_full = mean(tail * full) / mean(full)
let sink_low = mean(sink * low) / mean(low)
let sink_full = mean(sink * full) / mean(full)
let supply_full = mean(supply * full) / mean(full)

* last time outside 2 % of the settled level after each edge
let after_fall = (time gt fall) * (time lt rise)
let after_rise = time gt rise
let tail_out_lo = vecmax(after_fall * (abs(tail - tail_low) gt 0.02 * tail_low) * time)
let tail_out_hi = vecmax(after_rise * (abs(tail - tail_full) gt 0.02 * tail_full) * time)
let sink_out_lo = vecmax(after_fall * (abs(sink - sink_low) gt 0.02 * sink_low) * time)
let sink_out_hi = vecmax(after_rise * (abs(sink - sink_full) gt 0.02 * sink_full) * time)

let tail_hi_ma = tail_full * 1e3
let tail_lo_ma = tail_low * 1e3
let tail_ratio = tail_low / tail_full
let tail_return_pct = 100 * (tail_full - tail_first) / tail_first
let sink_hi_ma = sink_full * 1e3
let sink_lo_ma = sink_low * 1e3
let supply_ua = supply_full * 1e6
print tail_hi_ma tail_lo_ma tail_ratio tail_return_pct sink_hi_ma sink_lo_ma supply_ua

* a current still outside its band inside the window of its settled level has not settled,
* and its figures are left unprinted so that the row reads them as missing
let settled_hi = (tail_out_hi lt 205e-9) * (sink_out_hi lt 205e-9)
let settled_lo = (tail_out_lo lt 105e-9) * (sink_out_lo lt 105e-9)
if settled_hi
  let tail_settle_hi_ns = max(tail_out_hi - rise, 0) * 1e9
  let sink_settle_hi_ns = max(sink_out_hi - rise, 0) * 1e9
  let settle_hi_ns = max(tail_settle_hi_ns, sink_settle_hi_ns)
  print settle_hi_ns tail_settle_hi_ns sink_settle_hi_ns
else
  echo "load currents not settled within 2 % after range_hi rises"
end
if settled_lo
  let tail_settle_lo_ns = max(tail_out_lo - fall, 0) * 1e9
  let sink_settle_lo_ns = max(sink_out_lo - fall, 0) * 1e9
  let settle_lo_ns = max(tail_settle_lo_ns, sink_settle_lo_ns)
  print settle_lo_ns tail_settle_lo_ns sink_settle_lo_ns
else
  echo "load currents not settled within 2 % after range_hi falls"
end
.endc
.end
