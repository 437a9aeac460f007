* limiting cml lo buffer, ac coupled
.subckt lo_buffer vdd vss lo_p lo_n out_p out_n nbs nbs_sw

* input coupling, about 1 pf, several times the pair's gate capacitance
xcc_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, 4.6 kohm against 1 pf keeps the coupling time constant under 10 ns
xrb_p gate_p bias vss sky130_fd_pr__res_high_po_0p69 l=9.6
xrb_n gate_n bias vss sky130_fd_pr__res_high_po_0p69 l=9.6

* bias divider, 0.64 vdd keeps the tail in saturation at ss and -20 c
xrdiv_top vdd bias vss sky130_fd_pr__res_high_po_0p69 l=26.5
xrdiv_bot bias vss vss sky130_fd_pr__res_high_po_0p69 l=47.7
xcdec bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* differential pair
* gm near 17 ms at 1.2 mA so that gm r is 3 and the pair limits
xpair_p out_n gate_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=8 ad=13.2 as=24.8 pd=82.64 ps=164.96
xpair_n out_p gate_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=8 ad=13.2 as=24.8 pd=82.64 ps=164.96

* loads
* 175 ohm: swing i r of 0.84 vpp and a pole near 6.5 ghz on the switch gates
xload_p vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=1.80
xload_n vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=1.80

* tail, 1.6 mA always and 0.8 mA in the full range
xtail_a tail nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=8 ad=23.2 as=46.4 pd=162.32 ps=324.64
xtail_b tail nbs_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.32

.ends lo_buffer
