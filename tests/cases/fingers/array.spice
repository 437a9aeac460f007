* sink array of three fingers on one gate and a dummy, extracted by Magic
.subckt array vss drain gate
X0 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.3 as=0.3 ps=2.5 w=0.84 l=6
X1 vss gate drain vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.7 as=0.2 ps=1.9 w=0.84 l=6
X2 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.3 as=0.5 ps=3.1 w=0.84 l=6
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.3 ps=2.5 w=0.84 l=6
C0 drain vss 1.5f
.ends array
