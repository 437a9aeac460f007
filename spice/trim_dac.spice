* signed current dac against carrier leakage, sinking from one switch-pair common source
.subckt trim_dac vdd vss drain_p drain_n nbt nbt_sw trim0 trim1 trim2 trim3 trim4 trim5 trim6

* replica of the tail segments
* equal halves on the always-on and the switched tail line, so that the unit follows the tail
* current in both ranges. l 0.5 at the tails' density; fingers narrower than about 4 um lose up to
* a third of their current to the narrow-width shift at ss_cold
xrep_a ref nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xrep_b ref nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* pfet mirror, 7 fingers to 4
* copies of one finger, so that the ratio holds at every corner; mismatch here only moves the gain
xload ref ref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 m=7 mult=7 ad=0.331 as=0.331 pd=2.617 ps=2.617
xmirror bias ref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435

* local diode, four sink fingers: 16 units
* 8 uA against the selected side's sink gates brings the full-scale current back within 2 % about
* 85 to 96 ns after range_hi rises in the trim_dac testbench, one tail segment on each tail line
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=4 mult=4 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* sign inverter, minimum size
xinv_n trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* side lines, the bias on the side that trim6 selects and vss on the other
* every sink of the other side has its gate at vss. a sink whose gate stays at the bias while its
* source is cut keeps a weakly inverted channel at its drain when the drain sits 0.4 v below the
* gate (ss_cold), which loads the common source with tens of fF. lvt pfets in a well
* tied to the bias pass its 0.7 to 0.95 v; l 0.5 holds the nfets' leakage far below what the
* pfets pass at ff_hot
xside_n_p bias_n trim6_b bias bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xside_n_n bias_n trim6_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xside_p_p bias_p trim6 bias bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xside_p_n bias_p trim6 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinks
* fingers of 0.84 um at l 6 carry four units each at about 0.25 v of overdrive, with about 1.5 %
* of mismatch per finger and 0.4 fF/um of drain overlap. each bit is m copies of one finger, so
* that it takes exactly the finger's corner shift of vth (the kit scales it with the instance's
* width), and mult gives it the mismatch of as many fingers. bits 1 and 0 are single fingers
* whose lengths are trimmed to the ratio, because they sit in other model bins
xsink5_n cascode5_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=8 mult=8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_n cascode4_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=4 mult=4 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_n cascode3_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=2 mult=2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink2_n cascode2_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink1_n cascode1_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink0_n cascode0_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink5_p cascode5_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=8 mult=8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_p cascode4_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=4 mult=4 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_p cascode3_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 m=2 mult=2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink2_p cascode2_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink1_p cascode1_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink0_p cascode0_p bias_p vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit switches, between each sink and its drain pin, gated by the trim pin itself
* the switch works as the sink's cascode, so its on-resistance costs headroom only: at ss_cold's
* 0.51 v the largest drop is 30 mV. an off switch shows the drain only its own junction, the same
* on both sides at code zero. 0.84 um at l 0.25, because the kit scales a small device's vth
* mismatch up to fourfold: a minimum switch drew about 55 mV, and its resistance against the few
* fF of its bit's node moved the drain's capacitance by up to 3.8 fF from sample to sample
xbit5_n drain_n trim5 cascode5_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbit4_n drain_n trim4 cascode4_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_n drain_n trim3 cascode3_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2_n drain_n trim2 cascode2_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1_n drain_n trim1 cascode1_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit0_n drain_n trim0 cascode0_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit5_p drain_p trim5 cascode5_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbit4_p drain_p trim4 cascode4_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3_p drain_p trim3 cascode3_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2_p drain_p trim2 cascode2_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1_p drain_p trim1 cascode1_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit0_p drain_p trim0 cascode0_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends trim_dac
