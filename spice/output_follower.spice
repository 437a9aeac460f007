* differential source follower to the pa driver
.subckt output_follower vdd vss in_p in_n out_p out_n nbs nbs_sw

* followers
* wide lvt: about 25 ohm out at 3 mA and 45 ohm at 1.25 mA
* drains on the seven outer stripes, sources on the six inner ones
xfol_p vdd in_p out_p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=12 ad=22.7 as=19.8 pd=144.54 ps=123.96
xfol_n vdd in_n out_n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=12 ad=22.7 as=19.8 pd=144.54 ps=123.96

* sinks, 1.25 mA always and 1.75 mA more in the full range
* the switched segment takes 14 fingers of 12.5 um so that all four share one row pitch
xsink_pa out_p nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=21.75 as=21.75 pd=153.5 ps=153.5
xsink_pb out_p nbs_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=14 ad=29 as=29 pd=204.6 ps=204.6
xsink_na out_n nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=21.75 as=21.75 pd=153.5 ps=153.5
xsink_nb out_n nbs_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=14 ad=29 as=29 pd=204.6 ps=204.6
.ends output_follower
