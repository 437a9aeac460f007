headroom: saturation margins at the baseband trough, full range, lo 2.8 ghz
* the core's extraction is flat, so this deck takes the core from its own schematic files to keep its
* device probes. rawiqmodulator.schematic runs it behind signoff's header (corner models, temperature,
* seed and vdd) and netlist (the cells of the bench, here the drawn blocks outside the core, whose merged
* extractions keep the schematic's device names). core_headroom reads the labelled nets of the core.
.include ../spice/gilbert_cell.spice
.include ../spice/summing_load.spice
.include ../spice/iq_core.spice
.include ../spice/rawiqmodulator.spice
.include stimulus.inc

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

.control
set num_threads=1

* i baseband held at its trough, p side low and n side high
alterparam fbb=1meg
alterparam bb_phase=180
alterparam fmhz=2800
reset

set tails = ( xcore.xi.xtail_pa xcore.xi.xtail_pb xcore.xi.xtail_na xcore.xi.xtail_nb xcore.xq.xtail_pa xcore.xq.xtail_pb xcore.xq.xtail_na xcore.xq.xtail_nb )
set switches = ( xcore.xi.xsw_1 xcore.xi.xsw_2 xcore.xi.xsw_3 xcore.xi.xsw_4 xcore.xq.xsw_1 xcore.xq.xsw_2 xcore.xq.xsw_3 xcore.xq.xsw_4 )
set sinks = ( xout.xsink_pa xout.xsink_pb xout.xsink_na xout.xsink_nb xlbi.xtail_a xlbi.xtail_b xlbq.xtail_a xlbq.xtail_b )
set transconductors = ( xcore.xi.xgm_p xcore.xi.xgm_n xcore.xq.xgm_p xcore.xq.xgm_n )

foreach dev $tails $switches $sinks
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev $transconductors
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
save v(xdut.lbi_p) v(xdut.lbi_n)

* last nanosecond, about three lo periods
tran 2p 6n 5n 2p

* worst of each group, from its first device on
let tail_margin_v = vecmin(@m.xdut.{$tails[1]}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$tails[1]}.msky130_fd_pr__nfet_01v8[vdsat])
foreach dev $tails
  let margin = vecmin(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_margin_v = min(tail_margin_v, margin)
end
let switch_margin_v = vecmin(@m.xdut.{$switches[1]}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$switches[1]}.msky130_fd_pr__nfet_01v8[vdsat])
foreach dev $switches
  let margin = vecmin(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let switch_margin_v = min(switch_margin_v, margin)
end
let sink_margin_v = vecmin(@m.xdut.{$sinks[1]}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$sinks[1]}.msky130_fd_pr__nfet_01v8[vdsat])
foreach dev $sinks
  let margin = vecmin(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let sink_margin_v = min(sink_margin_v, margin)
end
let gm_margin_v = vecmin(@m.xdut.{$transconductors[1]}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$transconductors[1]}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
foreach dev $transconductors
  let margin = vecmin(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let gm_margin_v = min(gm_margin_v, margin)
end

let lo_gate = v(xdut.lbi_p) - v(xdut.lbi_n)
let lo_swing_vpp = vecmax(lo_gate) - vecmin(lo_gate)

print tail_margin_v gm_margin_v switch_margin_v sink_margin_v lo_swing_vpp
.endc
.end
