* schematic of the sink array: its three fingers as three copies of one finger
.subckt array vss drain gate
xsink drain gate vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=3 mult=3 ad=0.25 as=0.4 pd=2.2 ps=2.8
.ends array
