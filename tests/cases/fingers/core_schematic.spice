* schematic of the two-device core, the input device one level down with its drain on tail
.subckt half d g s b
xin s g d b sky130_fd_pr__nfet_01v8 l=0.5 w=15 nf=3 ad=6 as=3 pd=60 ps=30
.ends half

.subckt core vdd vss in out tail
xa out in tail vss half
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=6 as=6 pd=60 ps=60
xload vdd out vss sky130_fd_pr__res_high_po_5p73 l=1.8
.ends core
