* differential source follower to the pa driver
.subckt output_follower vdd vss in_p in_n out_p out_n nbs nbs_sw

* followers
* wide lvt: about 25 ohm out at 3 mA and 45 ohm at 1.25 mA
xfol_p vdd in_p out_p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xfol_n vdd in_n out_n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* sinks, 1.25 mA always and 1.75 mA more in the full range
xsink_pa out_p nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=18.12 as=21.75 pd=127.9 ps=153.5
xsink_pb out_p nbs_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=10 ad=25.38 as=30.45 pd=177.9 ps=213.5
xsink_na out_n nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=125 nf=10 ad=18.12 as=21.75 pd=127.9 ps=153.5
xsink_nb out_n nbs_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=175 nf=10 ad=25.38 as=30.45 pd=177.9 ps=213.5

* wire estimates
* the inputs carry the wire from the drawn core's summing pins, about 30 um of metal that its extraction does not hold
cw_in_p in_p vss 10f
cw_in_n in_n vss 10f
cw_out_p out_p vss 30f
cw_out_n out_n vss 30f
.ends output_follower
