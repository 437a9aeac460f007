* signed current dac against carrier leakage, sinking from one switch-pair common source
.subckt trim_dac vdd vss drain_p drain_n nbt nbt_sw trim0 trim1 trim2 trim3 trim4 trim5 trim6

* replica of the tail segments
* equal halves on the always-on and the switched tail line, so that the unit follows the tail
* current in both ranges. l 0.5 at the tails' density; fingers narrower than about 4 um lose up to
* a third of their current to the narrow-width shift at ss_cold
xrep_a ref nbt vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xrep_b ref nbt_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* pfet mirror, 7 fingers to 4
* mismatch here only moves the dac's gain
xload ref ref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmirror bias ref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* local diode, four sink fingers: 16 units
* 8 uA against about 0.6 pF of sink gates brings the full-scale current back within 2 % about
* 100 ns after range_hi changes; two fingers took 150 to 220 ns
xdiode_0 bias bias vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xdiode_1 bias bias vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xdiode_2 bias bias vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xdiode_3 bias bias vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* code inverters, minimum size
xinv0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv6_n trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6_p trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* side lines, the bias on the side that trim6 selects and vss on the other
* every gate is an inverter whose pfet draws from the bias. lvt pfets in a well tied to the bias
* pass its 0.7 to 0.85 v, which puts an ordinary pfet below threshold at ss_cold; l 0.5 holds the
* nfets' leakage far below what the pfets pass at ff_hot
xside_n_p bias_n trim6_b bias bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xside_n_n bias_n trim6_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xside_p_p bias_p trim6 bias bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xside_p_n bias_p trim6 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit gates, joined to the side line or held at vss
xgate0_n_p gate0_n trim0_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate0_n_n gate0_n trim0_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate1_n_p gate1_n trim1_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_n_n gate1_n trim1_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate2_n_p gate2_n trim2_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2_n_n gate2_n trim2_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate3_n_p gate3_n trim3_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate3_n_n gate3_n trim3_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate4_n_p gate4_n trim4_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate4_n_n gate4_n trim4_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate5_n_p gate5_n trim5_b bias_n bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate5_n_n gate5_n trim5_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate0_p_p gate0_p trim0_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate0_p_n gate0_p trim0_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate1_p_p gate1_p trim1_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_p_n gate1_p trim1_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate2_p_p gate2_p trim2_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2_p_n gate2_p trim2_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate3_p_p gate3_p trim3_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate3_p_n gate3_p trim3_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate4_p_p gate4_p trim4_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate4_p_n gate4_p trim4_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate5_p_p gate5_p trim5_b bias_p bias sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate5_p_n gate5_p trim5_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinks
* fingers of 0.84 um at l 6 carry four units each at about 0.25 v of overdrive, with about 3 % of
* mismatch per unit in the low-power range and 0.4 fF/um of drain overlap. bits 1 and 0 are
* single fingers whose lengths are trimmed to the ratio, because they sit in other model bins.
* every finger is an instance of its own, because the kit scales a device's corner shift of vth
* with its total width, which would set a bit of eight fingers against one of a single finger
xsink5_n_0 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_1 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_2 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_3 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_4 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_5 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_6 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_n_7 drain_n gate5_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_n_0 drain_n gate4_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_n_1 drain_n gate4_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_n_2 drain_n gate4_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_n_3 drain_n gate4_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_n_0 drain_n gate3_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_n_1 drain_n gate3_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink2_n drain_n gate2_n vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink1_n drain_n gate1_n vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink0_n drain_n gate0_n vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink5_p_0 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_1 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_2 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_3 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_4 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_5 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_6 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink5_p_7 drain_p gate5_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_p_0 drain_p gate4_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_p_1 drain_p gate4_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_p_2 drain_p gate4_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink4_p_3 drain_p gate4_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_p_0 drain_p gate3_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink3_p_1 drain_p gate3_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xsink2_p drain_p gate2_p vss vss sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink1_p drain_p gate1_p vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink0_p drain_p gate0_p vss vss sky130_fd_pr__nfet_01v8 l=12.2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_dac
