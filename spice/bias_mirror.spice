* bias mirror with two ranges
.subckt bias_mirror vdd vss iref range_hi nbt nbt_sw nbs nbs_sw

* pfet pre-mirror, iref is drawn out of the pin
* l 1 um for matching and output resistance, outputs 4 times the diode
* drawn as two-finger units in common centroid, so no source is shared between units
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpre_t nbt iref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64
xpre_s nbs iref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=8 ad=5.8 as=11.6 pd=42.32 ps=84.64

* diodes at 4 iref
* tail line: 600 um per mA at l 0.5 for low vdsat under the gilbert cells
xdiode_t nbt nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=120 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3
* sink line: 100 um per mA, the lo buffers and followers have headroom to spare
xdiode_s nbs nbs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* range logic, minimum inverters
xinv1_n range_b range_hi vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p range_b range_hi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n range_on range_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p range_on range_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment gates, joined to a line by a transmission gate or held at vss
* the gates pass about 0.8 v, where both devices are near threshold at ss and -20 c. the pfets sit in
* an n-well of their own tied to the line, which removes their body effect, and both are wide
xtg_tn nbt range_on nbt_sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtg_tp nbt range_b nbt_sw nbt sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xoff_t nbt_sw range_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_sn nbs range_on nbs_sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtg_sp nbs range_b nbs_sw nbs sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xoff_s nbs_sw range_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_mirror
