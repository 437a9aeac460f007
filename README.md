# rawiqmodulator

rawiqmodulator is a quadrature upconversion modulator for a 2.4 GHz ISM-band transmitter in SKY130. Two double-balanced Gilbert cells, one on the I baseband and the 0 degree LO and one on the Q baseband and the lagging LO, steer their currents into one resistive load. The lower sidebands add there and the upper sidebands cancel, so the image is rejected by current summing alone, with no image filter. CML LO buffers drive the switching quads, source followers drive the on-chip PA driver, and a bias mirror from a 50 uA reference sets every tail and sink in one of two ranges, selected by `range_hi`.

```
 loi_p/n --> lo_buffer (I) --------.
                                    v
 bbi_p/n -------------------> gilbert_cell (I) ---.
                                                  +--> summing_load --> output_follower --> out_p/n
 bbq_p/n -------------------> gilbert_cell (Q) ---'
                                    ^
 loq_p/n --> lo_buffer (Q) --------'
 iref, range_hi --> bias_mirror --> tail line (Gilbert tails), sink line (LO buffer tails, follower sinks)
```

Every block is drawn in Magic from the kit's device generators, by a script of its own in `layout/`, and every testbench of the modulator simulates each block from its extracted layout. `iq_core` holds both Gilbert cells and the summing load. The top cell `rawiqmodulator` places the five blocks and draws the wires between them.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |
| bbi_p, bbi_n | in | 0.85 V common mode, 150 mV peak differential | I baseband from the transmit DAC filter |
| bbq_p, bbq_n | in | as I | Q baseband, lagging I for the lower sideband |
| loi_p, loi_n | in | 400 mVpp differential sine, AC coupled on chip | 0 degree LO |
| loq_p, loq_n | in | as loi | 90 degree LO, lagging loi |
| out_p, out_n | out | common mode 0.4 to 1.3 V over corners and ranges | lower sideband to the PA driver, which must be AC coupled |
| iref | in | 50 uA drawn out of the pin to vss | bias reference, into a pfet diode |
| range_hi | in | CMOS, 1 = full-output range | range select |

The output common mode is one follower gate-source voltage below the summing node, which follows vdd and the range current, so the PA driver input must be AC coupled. The rows output_common_mode_hi and output_common_mode_lo hold it between 0.4 and 1.3 V at every corner.

## Views

| view | files | made by |
|---|---|---|
| schematic | `spice/` (one subcircuit a block, `spice/rawiqmodulator.spice` the top) | hand-written; the LVS reference of every drawn cell |
| layout | `build/layout/*.gds` (not committed) | `make layout` from `layout/*.tcl` |
| extracted | `build/layout/*.merged.spice` | `make draw`: signoff's extraction with each device's fingers merged back (`rawiqmodulator.fingers`) |
| abstract | `build/layout/rawiqmodulator.lef` | Magic's `lef write` in `layout/rawiqmodulator.tcl`, checked by signoff's lef check |
| model | `rawiqmodulator/model` | Python, parameters from runs of the extracted modulator |
| datasheet | `doc/datasheet.md` and its plots | `make datasheet` from the last sign-off runs |

## Layout

TOP_SECTION

| cell | size | area | script | configuration |
|---|---|---|---|---|
| iq_core | 171.25 um by 94.0 um | 16,098 um2 | `layout/iq_core.tcl` | `signoff/iq_core.toml`, `signoff/iq_core_rc.toml` |
| lo_buffer (two instances) | 80.05 um by 69.2 um | 5,540 um2 | `layout/lo_buffer.tcl` | `signoff/lo_buffer.toml` |
| output_follower | 36.0 um by 55.0 um | 1,980 um2 | `layout/output_follower.tcl` | `signoff/output_follower.toml` |
| bias_mirror | 52.5 um by 33.5 um | 1,759 um2 | `layout/bias_mirror.tcl` | `signoff/bias_mirror.toml` |
TOP_AREA_ROW

The areas are the figures CELL.area_um2 of the `signoff run` of each configuration. Each configuration of kind analog holds its cell's DRC (Magic's full rules and the kit's KLayout deck), its LVS against its schematic, its extraction, and one row of the cell alone at every corner:

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| iq_core | core_sideband (tx_hi with this core between the other blocks' schematics) | at least 28 dB | 124 | 117 | 133 |
| iq_core_rc | return_balance_hi, Q cell's DC transconductance over the I cell's less one, on the resistance extraction, full range | within 1 % | 1.0e-4 | 6.9e-5 | 1.5e-4 |
| iq_core_rc | return_balance_lo, the same in the low-power range | within 1 % | 1.1e-4 | 1.0e-4 | 1.1e-4 |
| lo_buffer | lo_swing, differential swing at one cell's switch gates at 2.8 GHz, full range | at least 0.45 Vpp | 0.561 | 0.618 | 0.493 |
| output_follower | follower_loss, inputs into the PA driver load at 2.4 GHz, full range | at most 2.2 dB | 1.64 | 1.73 | 1.82 |
| bias_mirror | settle_hi, tail and sink currents within 2 % after range_hi rises | at most 40 ns | 17.1 | 31.1 | 17.5 |
TOP_ROW

### The core

![iq_core as drawn](doc/iq_core_layout.png)

The picture is generated by `layout/render.py` (`make doc/iq_core_layout.png`) from the GDS that `make layout` draws. The I cell lies on the left and the Q cell, its mirror image, on the right, with the two summing load resistors stacked on the centre line. Within each cell the p and n halves mirror each other as well, because the two common-source nodes of a switch pair carry a ripple at twice the LO and 0.3 fF of difference between them is a carrier 80 dB below the wanted sideband.

- The transconductor pair is one row of 28 two-finger segments (pnnp npnp ppnn npnp pnnp nppn nppn) with a dummy at each end. p and n have equal centroids and equal second moments, and each side has one source stripe beside a dummy.
- The tail segments form one row in the order pa na na pa nb pb pb nb with end dummies. The always-on pair and the switched pair are each common centroid, and p and n have equal second moments.
- The switching quad lies above the pair in two rows, one per LO phase. Each row runs its buses in the order sum_p, drain_p, drain_n, sum_n and is its own image under a half turn with p and n swapped, and the two switches on each common-source node sit diagonally across the rows.
- Every strap of a p and n pair spans the same buses. The source straps run at the two ends of the rows, clear of every device stripe, and the drain straps over a transconductor segment of their own side.
- The switches' output stripes carry metal 1 only near their own bus, which keeps the summing node at 200 fF or less.
- Both cells return their tail current over a vss rail of metal 1 and 2, 4 um tall, along the bottom edge. vss is pinned at both ends of the rail and at its centre, where the bias mirror's ground joins and the tails' gate voltages are referred.
- The LO pins of the I cell are on the left edge and those of the Q cell on the right, over routes that are mirror images. The summing pins and vdd are on the top edge, where the followers abut. The baseband and bias pins are on the bottom edge.

| figure | value | run |
|---|---|---|
| p minus n capacitance of each cell's drain, source and baseband nets | -0.13, -0.15 and +0.24 fF | sums of the merged extraction's capacitors, each pair's own capacitor left out |
| carrier with no mismatch, full and low-power range, worst corner | 83.5 and 89.9 dB | carrier_hi_nominal and carrier_lo_nominal, `signoff run signoff/rawiqmodulator.toml` |
| summing node capacitance per side at tt, ss_cold, ff_hot | 192.7, 198.9, 189.2 fF | summing_node_cap, same run |

The summing node capacitance counts the four switch drains, the follower gates, their extracted wiring and an estimate of 3 fF for the wire from the core's summing pins to the follower gates. The testbenches simulate each extraction with the gate fingers of each device merged back into one device (`rawiqmodulator.fingers`), which keeps one mismatch draw per device, as in the schematic, and gives each merged device its schematic name, so that device probes reach it.

## Results

Every figure below is from `signoff run signoff/rawiqmodulator.toml` and `signoff run signoff/iq_core.toml` of RUN_DATE, the runs from which `doc/datasheet.md` is generated, with every block simulated from its extracted layout and estimates of the wires between the blocks (`benches/wires.inc`). The model rows compare the model with the extracted modulator in the same ngspice session. Beside each, in parentheses, is the same figure with every block from its schematic (transistors with junction areas, the same estimates of the wires between blocks and no wiring inside them), from `signoff sim signoff/rawiqmodulator.toml tx_hi tx_lo sweep_hi sweep_lo power --schematic` on the same design, so that the cost of the layout can be read row by row. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low). Mismatch rows take the worst of 16 fixed-seed samples at tt. Sample numbers of different rows are different draws unless their decks have the same structure: the model's full-range session draws the same values as tx_hi sample by sample, while `make mc` and the schematic runs draw others.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical (tx_hi gain_db) | at least -8 dB | -4.09 (-3.60) | | |
| gain (tx_hi gain_db) | at least -8 dB | -4.09 (-3.60) | -3.03 (-2.53) | -6.46 (-5.93) |
| flatness_hi (sweep_hi flatness_db) | at most 1.5 dB | 0.50 (0.32) | 0.54 (0.32) | 0.53 (0.37) |
| flatness_lo (sweep_lo flatness_db) | at most 1.5 dB | 0.58 (0.27) | 0.67 (0.31) | 0.56 (0.31) |
| sideband_hi (tx_hi sideband_db) | at least 28 dB | 125 (138) | 117 (120) | 129 (148) |
| sideband_lo (tx_lo sideband_db) | at least 28 dB | 127 (134) | 119 (121) | 137 (145) |
| sideband_hi_mismatch, worst of 16 | at least 28 dB | 42.0 (44.2) | | |
| sideband_lo_mismatch, worst of 16 | at least 28 dB | 41.9 (45.6) | | |
| carrier_hi_mismatch, worst of 16 | at least 25 dB | 36.5 (36.3) | | |
| carrier_lo_mismatch, worst of 16 | at least 25 dB | 35.9 (36.0) | | |
| power_hi (power hi_mw) | at most 37 mW | 26.3 (26.3) | | |
| power_lo_ratio (power lo_ratio) | at most 0.6 | 0.542 (0.542) | | |
| core_sideband (core sideband_db, iq_core configuration) | at least 28 dB | 124 | 117 | 133 |
| model_agreement (model gain_error_db) | at most 0.5 dB | 0.023 | 0.029 | 0.017 |
| evm, stretch (qam16 evm_pct), worst of 16 | at most 4 % | | 0.78 | |

Without mismatch the sideband figures show only the numerical floor of the simulation. The evm figure is the model's, with the parameters of each of 16 mismatch samples at ss_cold.

Rows of the project's own, from the same run (the headroom margins come from a run of their own with the core from its schematic and the other blocks from their extraction, whose merged devices keep their schematic names):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_headroom (V) | at least 0 | 0.128 | 0.090 | 0.169 |
| transconductor_headroom (V) | at least 0 | 0.347 | 0.188 | 0.524 |
| switch_headroom (V) | at least 0 | 0.514 | 0.522 | 0.488 |
| sink_headroom (V) | at least 0 | 0.190 | 0.055 | 0.333 |
| output_common_mode_hi (V) | 0.4 to 1.3 | 0.726 | 0.466 | 1.007 |
| output_common_mode_lo (V) | 0.4 to 1.3 | 0.918 | 0.665 | 1.189 |
| range_settle_lo (ns) | at most 50 | 2.7 | 3.1 | 2.7 |
| range_settle_hi (ns) | at most 50 | 17.3 | 33.1 | 17.3 |
| load_dc (uA) | within 1 of 0 | 0.03 | | |
| carrier_hi_nominal (dB) | at least 80 | 83.5 | 83.7 | 84.8 |
| carrier_lo_nominal (dB) | at least 80 | 90.1 | 89.9 | 91.5 |
| summing_node_cap (fF) | at most 200 | 192.7 | 198.8 | 189.2 |
| model_agreement_lo (dB) | at most 0.5 | 0.031 | 0.034 | 0.030 |
| model_sideband_agreement (dB), worst of 16 | at most 1.5 | 1.26 | | |
| model_sweep_agreement (dB) | at most 0.25 | 0.001 | | |
| model_sideband_lo (dB) | at least 28 | 87.1 | 90.7 | 83.4 |

Printed by the same runs and held by no row: tx_lo gain_db is -6.02, -4.68 and -8.54 dB at tt, ss_cold and ff_hot (-5.48, -4.10 and -8.00 dB from the schematics), because the gain row binds the full range only. Full-range power is 22.5 mW at ss_cold and 29.9 mW at ff_hot (schematic run). The LO swing at the switch gates at 2.8 GHz (headroom `lo_swing_vpp`) is 0.58, 0.64 and 0.50 Vpp differential.

The crossing runs (`make crossings`) take headroom, tx_hi and tx_lo to the other combinations of supply, temperature, passives and baseband common mode that the specification allows, with every block extracted. No row is missed there, and their record is `doc/crossings.rst`.

## Behavioural model

`rawiqmodulator/model` gives the complex output envelope as

    y = G [(1 + e) I + j exp(-j phi) Q] (1 - c3 |u|^2) + G (dI + j dQ) + n,    u = I + j Q

with the SSB gain G, the I/Q gain error e and phase error phi, the third-order coefficient c3, the carrier referred to the input dI + j dQ (the input offsets and the LO feedthrough together), and the output noise n. Without mismatch the drawn core's carrier is LO feedthrough from its wiring, which the model carries in the same term. Its parameters come from one ngspice session of the whole modulator at the corner and mismatch sample in question, with every block extracted (`rawiqmodulator/characterise.py`, the `model` and `model_lo` testbenches). DC baseband levels up to 150 mV on I alone and then on Q alone, through the real LO buffers, core and followers, give G, e, phi and c3, both inputs at the common mode give the carrier referred to the input, DC runs at LO 1.6 and 2.8 GHz give an empirical single pole of the gain, valid only from 1.6 to 2.8 GHz, and .noise with the switches held in each of their four states gives the output noise density. That density (4.8 nV/rtHz differential at tt in the full range, a model figure from the `model` testbench of the `signoff run signoff/rawiqmodulator.toml` above) is an estimate, because ngspice has no periodic noise analysis. The same session then runs the 40 MHz tone on the transistors, and the model's SSB gain is held within 0.5 dB of it at every corner. The `qam16` testbench plays a 16-QAM record through the model with each ss_cold sample's parameters for the evm row. `doc/datasheet.md` gives every row at every corner, the model's parameters, and plots of gain against LO frequency and amplitude, the output spectrum, the mismatch spread, the model's compression over its fitted range (to 150 mV) and the 16-QAM constellation, each tagged model, schematic or extracted with the run that made it.

There is no digital logic in this IP: range_hi is decoded by transistors in the bias mirror, so there is no logic testbench, no OpenROAD flow and no logic fault.

## Tools

The project needs these on the machine: ngspice, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, the klayout Python module in `$PYTHON_EXE` for the layout picture, GNU make, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row above against the specification, and only a last line of SIGNOFF PASS is signed off. Every configuration in `signoff/` ends in SIGNOFF PASS in the runs above. `signoff/pending` lists what the specification names as later work and is not built yet (the baseband offset-trim DAC and the on-chip quadrature LO divider). The runs also plant the project's faults (`tests/faults`) in a copy and require each to be caught: the Q LO pins crossed at the core (caught by function_typical), the Q LO buffer's switched tail wired to the always-on line (caught by sideband_lo, and by the model's own row model_sideband_lo, since it moves the model's I/Q gain and phase error), and the Q half of the core's vss rail drawn 0.4 um tall (caught by return_balance_hi on the core's resistance extraction, which LVS cannot see).

## Use

On a fresh machine, from the project's root:

```
make sim MODE=hi CORNER=tt
make layout pex CORNER=ss
bash .ci/run
```

The first runs the whole modulator at a 2.4 GHz LO with a 40 MHz tone and prints `gain_db`, `sideband_db`, `carrier_db` and `out_cm_v`. `MODE` is hi or lo, `CORNER` is tt, ss or ff (the configuration's tt, ss_cold and ff_hot with their supply and resistor corners), and the run is at that corner's own temperature (27, -20 or 85 C) unless `TEMP` is given on the command line. Every simulation target draws and extracts each block first when `build/layout` lacks it or it is older than its sources (`make drawn`). `make lo-sweep MODE=lo` runs LO 1.6, 2.0, 2.4 and 2.8 GHz and prints the gain at each and `flatness_db`. `make power` runs the power testbench, and `make sumcap` prints the summing node capacitance. `make headroom` prints the saturation margins of the tails, transconductors, switches, LO buffer tails and follower sinks from a run of its own with the core from its schematic and the other blocks extracted. `signoff sim signoff/rawiqmodulator.toml core_headroom` reads the labelled nets of the drawn core as voltages and prints the least tail, transconductor and switch drain-source voltage at the baseband trough (`tail_vds_min_v`, `gm_vds_min_v`, `switch_vds_min_v`), which no row holds. `make mc SEED=1` runs tx_hi and tx_lo on 16 mismatch samples at tt drawn from that seed, which is another draw than the sign-off run's.

The second draws every block and the top cell with Magic from the kit's device generators, extracts each, merges its fingers, runs DRC and LVS on each (`make layout`), and then reruns tx_hi, tx_lo, sweep_hi and sweep_lo on the extracted blocks at the corner given (`make pex`, with `CORNER` and `TEMP` as for `make sim`). `make crossings` runs the crossing corners. The third installs the Python packages and runs `make test`, which runs the pytest cases and then `signoff run` on every configuration in `signoff/` after drawing every block and the top from source, and prints the time of each configuration.

The model of the modulator is characterised and used by these:

```
python -m rawiqmodulator.model --corner ss --mode hi --qam16
make lo-drive CORNER=tt
make datasheet
```

The first characterises the whole modulator at ss_cold in one ngspice session, exactly as the `model` testbench does, through `signoff sim` into `build/model/` (drawing the core first when needed). It prints the model's parameters and its SSB gain, sideband and carrier suppression, the transistors' figures from the tone run of the same session, and then the EVM of a 16-QAM record of 4,096 symbols at 40 MBd (root-raised-cosine, roll-off 0.35, fixed seed) played through the model. `--corner` takes tt, ss or ff and `--mode` takes hi or lo, and any other value stops with a message. `make model CORNER=ss MODE=hi` runs the same. `make lo-drive` runs the model testbench at LO amplitudes from 50 to 150 mV per side and writes `build/model/lo_drive.json`, and `make compression` prints the model's SSB gain against the input level from 10 to 400 mV and its 1 dB compression point, and marks every level beyond the fit to 150 mV, where the model extrapolates. `make datasheet` writes `doc/datasheet.md` and its plots from the last `signoff run` of each configuration, from `build/model/lo_drive.json` and from the model, and stops with a message when an input is missing, garbled or older than the files that its run read.

## Layout of the project

| folder | contents |
|---|---|
| spice | one subcircuit a block, hand-written |
| layout | one Magic script a drawn cell, the top's included, and the script that renders a cell's picture |
| benches | ngspice testbenches, their shared sources, the estimates of the wires between blocks and the crossing configuration |
| rawiqmodulator | the measurement code (raw-file reader, coherent FFT, supply power and range settling), the headroom runner, the finger merge of the extracted cells, the behavioural model (a package, its command line in `__main__`) with its parameter session, the 16-QAM record and EVM, and the model's long records |
| signoff | the configurations, the locked limits and the pending list |
| tests | pytest cases, their synthetic inputs in `tests/cases`, and planted faults |
| doc | the datasheet with its plots and their generator, the design review table, the design notes, the crossing-run record and the layout pictures |
