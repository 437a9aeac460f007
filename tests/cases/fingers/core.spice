* two-device core, extracted by Magic
.subckt core vdd vss in out tail
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=2 pd=20 as=1 ps=10 w=5 l=0.5
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=4k ps=1.5k w=5 l=0.5
X4 vdd out vss sky130_fd_pr__res_high_po_5p73 l=1.8
X5 tail vss vss vss sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=3 ps=30 w=5 l=1
X6 vss vss tail vss sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=3 ps=30 w=5 l=1
C0 out vss 12.5f
C1 in out 1e-15
.ends core
