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

`iq_core` holds both Gilbert cells and the summing load. It is the part to be drawn, and it is not drawn yet.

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

The output common mode is one follower gate-source voltage below the summing node, which follows vdd and the range current. It reads 0.47 V at ss_cold in the full range and 1.19 V at ff_hot in the low-power range (tx_hi and tx_lo, `out_cm_v`), so the PA driver input must be AC coupled. The rows output_common_mode_hi and output_common_mode_lo hold it between 0.4 and 1.3 V at every corner.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no layout), from one run of `signoff run signoff/rawiqmodulator.toml` on 2026-12-20. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low). Mismatch rows take the worst of 16 fixed-seed samples at tt. The specification holds gain, flatness, sideband and carrier on extracted transistors, and no layout exists yet, so those rows are met on the schematic only.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_typical (tx_hi gain_db) | at least -8 dB | -4.05 | | | schematic |
| gain (tx_hi gain_db) | at least -8 dB | -4.05 | -2.93 | -6.37 | schematic |
| flatness_hi (sweep_hi) | at most 1.5 dB | 0.48 | 0.49 | 0.52 | schematic |
| flatness_lo (sweep_lo) | at most 1.5 dB | 0.50 | 0.54 | 0.51 | schematic |
| sideband_hi (tx_hi) | at least 28 dB | 128 | 116 | 137 | schematic |
| sideband_lo (tx_lo) | at least 28 dB | 128 | 115 | 146 | schematic |
| sideband_hi_mismatch, worst of 16 | at least 28 dB | 44.1 | | | schematic |
| sideband_lo_mismatch, worst of 16 | at least 28 dB | 45.1 | | | schematic |
| carrier_hi_mismatch, worst of 16 | at least 25 dB | 36.4 | | | schematic |
| carrier_lo_mismatch, worst of 16 | at least 25 dB | 36.0 | | | schematic |
| power_hi (power hi_mw) | at most 37 mW | 26.3 | | | schematic |
| power_lo_ratio (power lo_ratio) | at most 0.6 | 0.542 | | | schematic |
| model_agreement | at most 0.5 dB | not measured | | | model not built |
| evm, stretch | at most 4 % | | not measured | | model not built |

Rows of the project's own, from the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_headroom (V) | at least 0 | 0.126 | 0.087 | 0.167 |
| transconductor_headroom (V) | at least 0 | 0.367 | 0.199 | 0.553 |
| switch_headroom (V) | at least 0 | 0.450 | 0.446 | 0.443 |
| sink_headroom (V) | at least 0 | 0.187 | 0.051 | 0.332 |
| output_common_mode_hi (V) | 0.4 to 1.3 | 0.725 | 0.466 | 1.007 |
| output_common_mode_lo (V) | 0.4 to 1.3 | 0.918 | 0.665 | 1.189 |
| range_settle_lo (ns) | at most 50 | 3.1 | 3.1 | 3.1 |
| range_settle_hi (ns) | at most 50 | 16.0 | 31.0 | 16.0 |
| load_dc (uA) | within 1 of 0 | -0.08 | | |

Printed by the same run and held by no row: tx_lo gain_db is -6.00, -4.57 and -8.55 dB at tt, ss_cold and ff_hot (the gain row binds the full range only), full-range power is 22.6 mW at ss_cold and 29.9 mW at ff_hot, and the LO swing at the switch gates at 2.8 GHz (headroom `lo_swing_vpp`) is 0.54, 0.57 and 0.49 Vpp differential.

## Tools

The project needs these on the machine: ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, GNU make, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row above against the specification, and only a last line of SIGNOFF PASS is signed off. The run above ends in SIGNOFF OPEN, because the items in `signoff/pending` are not met or not built yet.

## Use

On a fresh machine, from the project's root:

```
make sim MODE=hi CORNER=tt TEMP=27
bash .ci/run
```

The first runs the whole modulator at a 2.4 GHz LO with a 40 MHz tone and prints `gain_db`, `sideband_db`, `carrier_db` and `out_cm_v`. `MODE` is hi or lo, `CORNER` is tt, ss or ff (the configuration's tt, ss_cold and ff_hot with their supply and resistor corners), and the run is at that corner's own temperature (27, -20 or 85 C) unless `TEMP` is given on the command line. `make lo-sweep MODE=lo` runs LO 1.6, 2.0, 2.4 and 2.8 GHz and prints the gain at each and `flatness_db`. `make power` runs the power bench. `make headroom` prints the saturation margins of the tails, transconductors, switches, LO buffer tails and follower sinks from a schematic run of its own, because extraction renumbers the core's devices. `signoff sim signoff/rawiqmodulator.toml core_headroom --schematic` reads the labelled nets of the core as voltages and prints the least tail, transconductor and switch drain-source voltage at the baseband trough (`tail_vds_min_v`, `gm_vds_min_v`, `switch_vds_min_v`), which no row holds. Without `--schematic` it stops with an error on the extracted core, because signoff renames the probes of an extracted cell's nets only where its instance begins the path, and here it is `xdut.xcore`. `make mc SEED=1` runs tx_hi and tx_lo on 16 mismatch samples at tt drawn from that seed, which is another draw than the sign-off run's.

The second installs the Python packages and runs `make test`, which runs the pytest cases of the measurement code and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| spice | one subcircuit a block, hand-written |
| benches | ngspice testbenches and their shared stimulus |
| rawiqmodulator | the measurement code (raw-file reader, coherent FFT, supply power and range settling) |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest cases, their synthetic inputs in `tests/cases`, and planted faults |
| doc | the design review table and the design notes |
