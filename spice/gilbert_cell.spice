* double-balanced gilbert cell with split tails
.subckt gilbert_cell out_p out_n lo_p lo_n bb_p bb_n nbt nbt_sw vss

* transconductor pair
* weak-moderate inversion (gm/id near 20) keeps vgs low for tail headroom
xgm_p drain_p bb_p source_p vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=700 nf=28 ad=101.5 as=108.7 pd=708.1 ps=758.7
xgm_n drain_n bb_n source_n vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=700 nf=28 ad=101.5 as=108.7 pd=708.1 ps=758.7

* degeneration
* 300 ohm, 5.73 um wide so its head resistance does not set the mismatch
xdeg source_p source_n vss sky130_fd_pr__res_high_po w=5.73 l=4.0

* tails, 0.5 mA a segment
* l 0.5 at 600 um per mA keeps vdsat near 0.1 v
xtail_pa source_p nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5
xtail_pb source_p nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5
xtail_na source_n nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5
xtail_nb source_n nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5

* switching quad
* 48 um at minimum length: gm/id above 11 at 0.5 mA with about 50 fF of gate each
xsw_1 out_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw_2 out_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw_3 out_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsw_4 out_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* wire estimates
cw_drain_p drain_p vss 10f
cw_drain_n drain_n vss 10f
cw_source_p source_p vss 8f
cw_source_n source_n vss 8f
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
.ends gilbert_cell
