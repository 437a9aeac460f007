* double-balanced gilbert cell with split tails
.subckt gilbert_cell out_p out_n lo_p lo_n bb_p bb_n drain_p drain_n nbt nbt_sw range_hi vss

* transconductor pair
* weak-moderate inversion (gm/id near 20) keeps vgs low for tail headroom
* drawn as 14 two-finger segments a side, so every segment has its own source stripes
xgm_p drain_p bb_p source_p vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=700 nf=28 ad=101.5 as=203 pd=708.1 ps=1416.2
xgm_n drain_n bb_n source_n vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=700 nf=28 ad=101.5 as=203 pd=708.1 ps=1416.2

* degeneration, 526 ohm alone in the low-power range and about 300 ohm with the switched path (tt)
* 5.73 um wide so its head resistance does not set the mismatch
* l 8 keeps the low-power range's counter-intermodulation 45 dB down at 150 mV peak
xdeg source_p source_n vss sky130_fd_pr__res_high_po_5p73 l=8.0

* switched path, on in the full range
* the switch sits at the differential virtual ground, so its on-resistance does not move with the
* signal. 4.4 um halves and a 20 um switch keep the full range within 0.7 % of an l 4 resistor at
* every corner, with the sources anywhere from 0.15 to 0.35 v
xdeg_p source_p deg_p vss sky130_fd_pr__res_high_po_5p73 l=4.4
xdeg_n deg_n source_n vss sky130_fd_pr__res_high_po_5p73 l=4.4
xdeg_sw deg_p range_hi deg_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails, 0.5 mA a segment
* l 0.5 at 600 um per mA keeps vdsat near 0.1 v; 25 um fingers match the transconductor row
xtail_pa source_p nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_pb source_p nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_na source_n nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_nb source_n nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6

* switching quad
* 40 um at minimum length: gm/id near 14 at 0.5 mA with about 30 fF of gate each
xsw_1 out_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=6.6 as=9.5 pd=42.64 ps=63.8
xsw_2 out_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=6.6 as=9.5 pd=42.64 ps=63.8
xsw_3 out_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=6.6 as=9.5 pd=42.64 ps=63.8
xsw_4 out_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=6.6 as=9.5 pd=42.64 ps=63.8
.ends gilbert_cell
