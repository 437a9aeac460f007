* schematic of the sink array: three parallel fingers as two instances, one of two fingers
.subckt array vss drain gate
xsink_0 drain gate vss vss sky130_fd_pr__nfet_01v8 l=6 w=1.68 nf=2 ad=0.5 as=0.5 pd=4.6 ps=4.6
xsink_1 drain gate vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
.ends array
