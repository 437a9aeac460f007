# rawiqmodulator

rawiqmodulator is a quadrature upconversion modulator for a 2.4 GHz ISM-band transmitter on SKY130 transistors (sky130A). The I baseband drives a double-balanced Gilbert cell switched by the 0 degree LO, and the Q baseband a second cell switched by the lagging LO. Both cells feed one resistive load, in which the lower sidebands add and the upper sidebands cancel, so the image is rejected without a filter. CML buffers drive the switching quads, source followers drive the PA driver, and a bias mirror fed by a 50 uA reference sets every tail and sink current in one of two ranges. range_hi = 1 selects the full range (hi) and range_hi = 0 the low-power range (lo). A signed current DAC on each Gilbert cell trims the carrier that mismatch leaves.

Every block is drawn: the core iq_core (both Gilbert cells and the summing load), the LO buffer, the output followers, the bias mirror and the carrier-trim DAC, each by a layout script of its own. Every testbench of the modulator simulates each block from its extracted layout, with estimates of the wires between the blocks.

Every figure in this datasheet is tagged with its origin. `extracted` is a testbench of the modulator with every block from its extracted layout, `schematic` a testbench with the core from its schematic (the headroom margins, whose device probes need the core's schematic names; the other blocks are extracted), and `model` a figure of the Python behavioural model, whose parameters are taken from runs of the extracted modulator.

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
| trim_i0 to trim_i5 | in | CMOS, static | magnitude of the I cell's carrier-trim code, binary, trim_i0 least significant |
| trim_i6 | in | CMOS, static | sign of the I cell's code, 1 sinks from the cell's drain_n |
| trim_q0 to trim_q6 | in | CMOS, static | the same for the Q cell |

The output must be AC coupled to the PA driver, because its common mode follows vdd and the range current.

## Specification

Every figure in the table is from `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC, which ended in SIGNOFF PASS. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows give the worst of their fixed-seed samples. Sample numbers of different rows are different draws unless their decks have the same structure. The model's session in the full range has the structure of tx_hi and draws the same values sample by sample, but `make mc` and benches of other structure draw other values. The margin is the distance to the nearest limit and is negative where the limit is missed. Stretch rows are printed and gate nothing.

| row | limit | where | figure | margin | status | source |
|---|---|---|---|---|---|---|
| function_typical | at least -8 dB | tt | -4.056 dB | 3.944 dB | met | `extracted` |
| gain | at least -8 dB | tt | -4.056 dB | 3.944 dB | met | `extracted` |
| gain | at least -8 dB | ss_cold | -2.981 dB | 5.019 dB | met | `extracted` |
| gain | at least -8 dB | ff_hot | -6.487 dB | 1.513 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | tt | 0.4904 dB | 1.01 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ss_cold | 0.5336 dB | 0.9664 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ff_hot | 0.5221 dB | 0.9779 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | tt | 0.5717 dB | 0.9283 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ss_cold | 0.6616 dB | 0.8384 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ff_hot | 0.5597 dB | 0.9403 dB | met | `extracted` |
| sideband_hi | at least 28 dB | tt | 116.3 dB | 88.28 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ss_cold | 115.2 dB | 87.22 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ff_hot | 118.5 dB | 90.47 dB | met | `extracted` |
| sideband_lo | at least 28 dB | tt | 107.1 dB | 79.12 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ss_cold | 105.7 dB | 77.72 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ff_hot | 108.5 dB | 80.54 dB | met | `extracted` |
| sideband_hi_mismatch | at least 28 dB | tt, 16 samples | 47.41 dB, worst (tt sample 15) | 19.41 dB | met | `extracted` |
| sideband_lo_mismatch | at least 28 dB | tt, 16 samples | 45.87 dB, worst (tt sample 15) | 17.87 dB | met | `extracted` |
| carrier_hi_mismatch | at least 25 dB | tt, 16 samples | 37.43 dB, worst (tt sample 10) | 12.43 dB | met | `extracted` |
| carrier_lo_mismatch | at least 25 dB | tt, 16 samples | 34.54 dB, worst (tt sample 12) | 9.537 dB | met | `extracted` |
| power_hi | at most 37 mW | tt | 26.33 mW | 10.67 mW | met | `extracted` |
| power_lo_ratio | at most 0.6 | tt | 0.5422 | 0.0578 | met | `extracted` |
| model_agreement | at most 0.5 dB | tt | 0.0175 dB | 0.4825 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ss_cold | 0.0222 dB | 0.4778 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ff_hot | 0.0122 dB | 0.4878 dB | met | `model` against `extracted` |
| evm (stretch) | at most 4 % | ss_cold, 16 samples | 0.3546 %, worst (ss_cold sample 15) | 3.645 % | met | `model` |
| tail_headroom | at least 0 V | tt | 0.1287 V | 0.1287 V | met | `schematic` |
| tail_headroom | at least 0 V | ss_cold | 0.0904 V | 0.0904 V | met | `schematic` |
| tail_headroom | at least 0 V | ff_hot | 0.1688 V | 0.1688 V | met | `schematic` |
| transconductor_headroom | at least 0 V | tt | 0.3474 V | 0.3474 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ss_cold | 0.1879 V | 0.1879 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ff_hot | 0.5241 V | 0.5241 V | met | `schematic` |
| switch_headroom | at least 0 V | tt | 0.5139 V | 0.5139 V | met | `schematic` |
| switch_headroom | at least 0 V | ss_cold | 0.5223 V | 0.5223 V | met | `schematic` |
| switch_headroom | at least 0 V | ff_hot | 0.4887 V | 0.4887 V | met | `schematic` |
| sink_headroom | at least 0 V | tt | 0.1897 V | 0.1897 V | met | `schematic` |
| sink_headroom | at least 0 V | ss_cold | 0.0545 V | 0.0545 V | met | `schematic` |
| sink_headroom | at least 0 V | ff_hot | 0.3332 V | 0.3332 V | met | `schematic` |
| load_dc | -1 to 1 uA | tt | 0.0298 uA | 0.9702 uA | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | tt | 0.7255 V | 0.3255 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ss_cold | 0.4664 V | 0.0664 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ff_hot | 1.007 V | 0.293 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | tt | 0.9176 V | 0.3824 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ss_cold | 0.6646 V | 0.2646 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ff_hot | 1.189 V | 0.1114 V | met | `extracted` |
| cim3_hi | at least 45 dB | tt | 56.3 dB | 11.3 dB | met | `extracted` |
| cim3_hi | at least 45 dB | ss_cold | 62.04 dB | 17.04 dB | met | `extracted` |
| cim3_hi | at least 45 dB | ff_hot | 51.57 dB | 6.57 dB | met | `extracted` |
| cim3_lo | at least 45 dB | tt | 48.53 dB | 3.531 dB | met | `extracted` |
| cim3_lo | at least 45 dB | ss_cold | 48.8 dB | 3.8 dB | met | `extracted` |
| cim3_lo | at least 45 dB | ff_hot | 47.26 dB | 2.255 dB | met | `extracted` |
| range_settle_lo | at most 50 ns | tt | 2.708 ns | 47.29 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ss_cold | 3.125 ns | 46.88 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ff_hot | 2.708 ns | 47.29 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | tt | 17.71 ns | 32.29 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ss_cold | 33.54 ns | 16.46 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ff_hot | 17.71 ns | 32.29 ns | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | tt | 90.06 dB | 10.06 dB | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | ss_cold | 87.74 dB | 7.744 dB | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | ff_hot | 92.48 dB | 12.48 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | tt | 91.98 dB | 11.98 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | ss_cold | 89.73 dB | 9.732 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | ff_hot | 93.83 dB | 13.83 dB | met | `extracted` |
| summing_node_cap | at most 200 fF | tt | 192.7 fF | 7.348 fF | met | `extracted` |
| summing_node_cap | at most 200 fF | ss_cold | 198.8 fF | 1.179 fF | met | `extracted` |
| summing_node_cap | at most 200 fF | ff_hot | 189.2 fF | 10.79 fF | met | `extracted` |
| model_sideband_agreement | at most 1.5 dB | tt, 16 samples | 0.8086 dB, worst (tt sample 2) | 0.6914 dB | met | `model` against `extracted` |
| model_sweep_agreement | at most 0.1 dB | tt | 0.0042 dB | 0.0958 dB | met | `model` against `extracted` |
| model_sweep_agreement | at most 0.1 dB | ss_cold | 0.012 dB | 0.088 dB | met | `model` against `extracted` |
| model_sweep_agreement | at most 0.1 dB | ff_hot | 0.0005 dB | 0.0995 dB | met | `model` against `extracted` |
| model_full_scale_hi | at most 0.04 dB | tt | 0.0182 dB | 0.0218 dB | met | `model` against `extracted` |
| model_full_scale_hi | at most 0.04 dB | ss_cold | 0.0181 dB | 0.0219 dB | met | `model` against `extracted` |
| model_full_scale_hi | at most 0.04 dB | ff_hot | 0.0143 dB | 0.0257 dB | met | `model` against `extracted` |
| model_full_scale_lo | at most 0.1 dB | tt | 0.0303 dB | 0.0697 dB | met | `model` against `extracted` |
| model_full_scale_lo | at most 0.1 dB | ss_cold | 0.0305 dB | 0.0695 dB | met | `model` against `extracted` |
| model_full_scale_lo | at most 0.1 dB | ff_hot | 0.0331 dB | 0.0669 dB | met | `model` against `extracted` |
| model_cim3_hi | at most 6 dB | tt | 2.744 dB | 3.256 dB | met | `model` against `extracted` |
| model_cim3_hi | at most 6 dB | ss_cold | 3.084 dB | 2.916 dB | met | `model` against `extracted` |
| model_cim3_hi | at most 6 dB | ff_hot | 1.352 dB | 4.648 dB | met | `model` against `extracted` |
| model_cim3_lo | at most 6 dB | tt | 0.9907 dB | 5.009 dB | met | `model` against `extracted` |
| model_cim3_lo | at most 6 dB | ss_cold | 1.637 dB | 4.363 dB | met | `model` against `extracted` |
| model_cim3_lo | at most 6 dB | ff_hot | 0.6001 dB | 5.4 dB | met | `model` against `extracted` |
| model_sideband_slow | at most 1.5 dB | ss_cold, 16 samples | 0.4974 dB, worst (ss_cold sample 2) | 1.003 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | tt | 0.0334 dB | 0.4666 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ss_cold | 0.0419 dB | 0.4581 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ff_hot | 0.0288 dB | 0.4712 dB | met | `model` against `extracted` |
| evm_lo (stretch) | at most 4 % | ss_cold | 0.1581 % | 3.842 % | met | `model` |
| model_sideband_lo | at least 28 dB | tt | 87.1 dB | 59.1 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ss_cold | 90.54 dB | 62.54 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ff_hot | 83.42 dB | 55.42 dB | met | `model` |
| trim_carrier_hi | at least 55 dB | tt | 90.06 dB | 35.06 dB | met | `extracted` |
| trim_carrier_hi | at least 55 dB | ss_cold | 87.74 dB | 32.74 dB | met | `extracted` |
| trim_carrier_hi | at least 55 dB | ff_hot | 92.48 dB | 37.48 dB | met | `extracted` |
| trim_carrier_lo | at least 55 dB | tt | 91.98 dB | 36.98 dB | met | `extracted` |
| trim_carrier_lo | at least 55 dB | ss_cold | 89.73 dB | 34.73 dB | met | `extracted` |
| trim_carrier_lo | at least 55 dB | ff_hot | 93.83 dB | 38.83 dB | met | `extracted` |
| trim_carrier_hi_mismatch | at least 55 dB | tt, 16 samples | 65.67 dB, worst (tt sample 1) | 10.67 dB | met | `extracted` |
| trim_carrier_lo_mismatch | at least 55 dB | tt, 16 samples | 65.37 dB, worst (tt sample 6) | 10.37 dB | met | `extracted` |
| trim_span_hi | at least 0.7 | tt | 0.9999 | 0.2999 | met | `extracted` |
| trim_span_hi | at least 0.7 | ss_cold | 0.9999 | 0.2999 | met | `extracted` |
| trim_span_hi | at least 0.7 | ff_hot | 0.9999 | 0.2999 | met | `extracted` |
| trim_span_lo | at least 0.7 | tt | 0.9999 | 0.2999 | met | `extracted` |
| trim_span_lo | at least 0.7 | ss_cold | 0.9999 | 0.2999 | met | `extracted` |
| trim_span_lo | at least 0.7 | ff_hot | 0.9999 | 0.2999 | met | `extracted` |
| trim_sideband_hi | at least 28 dB | tt | 116.3 dB | 88.28 dB | met | `extracted` |
| trim_sideband_hi | at least 28 dB | ss_cold | 115.2 dB | 87.22 dB | met | `extracted` |
| trim_sideband_hi | at least 28 dB | ff_hot | 118.5 dB | 90.47 dB | met | `extracted` |
| trim_sideband_lo | at least 28 dB | tt | 107.1 dB | 79.12 dB | met | `extracted` |
| trim_sideband_lo | at least 28 dB | ss_cold | 105.7 dB | 77.72 dB | met | `extracted` |
| trim_sideband_lo | at least 28 dB | ff_hot | 108.5 dB | 80.54 dB | met | `extracted` |
| trim_sideband_hi_mismatch | at least 28 dB | tt, 16 samples | 47.24 dB, worst (tt sample 15) | 19.24 dB | met | `extracted` |
| trim_sideband_lo_mismatch | at least 28 dB | tt, 16 samples | 46.2 dB, worst (tt sample 1) | 18.2 dB | met | `extracted` |

The rows model_agreement, model_sideband_agreement, model_sweep_agreement, model_full_scale_hi, model_full_scale_lo, model_cim3_hi, model_cim3_lo, model_sideband_slow and model_agreement_lo compare the model with the extracted core. The figure is the absolute difference between the model and the transistors' tone run of the same session, at the same corner or sample.

## Supply power

Supply power with signals applied, from the power testbench (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

| corner | full range (mW) | low-power range (mW) | ratio |
|---|---|---|---|
| tt | 26.3 | 14.3 | 0.542 |
| ss_cold | 22.6 | 12.3 | 0.545 |
| ff_hot | 30.0 | 16.2 | 0.541 |

At tt the full range draws 26.3 mW and the low-power range 14.3 mW.

## Conversion gain against LO frequency

![SSB conversion gain against LO frequency](gain_vs_lo.png)

SSB conversion gain at LO 1.6, 2.0, 2.4 and 2.8 GHz with a 40 MHz tone in both ranges at every corner, from the sweep testbenches (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

## Output spectrum

![Output spectrum at tt](spectrum_tt.png)

Differential output at tt in the full range with the LO at 2.4 GHz and a 40 MHz tone, as the FFT of the last baseband period of tx_hi. The wanted sideband lies at 2.36 GHz, the carrier at 2.40 GHz (-90 dBc) and the image at 2.44 GHz (-116 dBc), at the numerical floor of the simulation without mismatch (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

## Mismatch

![Sideband and carrier suppression over mismatch samples](mismatch.png)

Sideband and carrier suppression in both ranges over the fixed-seed mismatch samples at tt, with the limit of each row dashed (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

## Output level, carrier leakage and counter-intermodulation

Levels into the 2 kohm differential load with a 150 mV peak differential 40 MHz tone at a 2.4 GHz LO, from the tone runs tx_hi and tx_lo and the trim testbench (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC). The wanted output is the lower sideband's power, a peak amplitude V giving V^2 / (2 x 2000 ohm). C-IM3 is the counter-intermodulation at fLO + 3 fbb, the largest spur of the tone. Without mismatch the carrier is the drawn layout's own LO feedthrough. The trimmed carrier is the tone run of the trim testbench at the codes that its search found.

| range | corner | wanted output (dBm) | C-IM3 (dBc) | carrier, untrimmed (dBm) | carrier, trimmed (dBm) |
|---|---|---|---|---|---|
| full | tt | -26.6 | -56.3 | -116.6 | -116.6 |
| full | tt, worst of 16 untrimmed and of 16 trimmed | -26.6 | | -64.0 | -92.2 |
| full | ss_cold | -25.5 | -62.0 | -113.2 | -113.2 |
| full | ff_hot | -29.0 | -51.6 | -121.5 | -121.5 |
| low-power | tt | -31.6 | -48.5 | -123.6 | -123.6 |
| low-power | tt, worst of 16 untrimmed and of 16 trimmed | -31.6 | | -66.2 | -97.0 |
| low-power | ss_cold | -30.4 | -48.8 | -120.2 | -120.2 |
| low-power | ff_hot | -33.9 | -47.3 | -127.8 | -127.8 |

## Carrier trim

Each Gilbert cell has a signed current DAC (trim_dac) that sinks a DC current from one of the cell's two switch-pair common-source nodes. The switching quad commutates that current to the LO frequency as it does an offset, so the I cell's DAC moves the carrier along the I LO's phase and the Q cell's along the Q LO's, and together they cancel a carrier of any phase. The DAC's unit follows the tail current of the range, so each range has its own codes, and the integrator must write the range's codes together with range_hi.

| pins | function |
|---|---|
| trim_i0 to trim_i5 | magnitude of the I cell's code, binary, trim_i0 least significant |
| trim_i6 | sign of the I cell's code: 1 sinks from the cell's drain_n, 0 from its drain_p |
| trim_q0 to trim_q6 | the same for the Q cell |

A signed code c from -63 to +63 sets |c| on bits 0 to 5 and bit 6 for c < 0. The pins are static CMOS inputs. The DAC alone, from its extracted layout with its drains held at the corner's lowest drain level (`extracted`, `signoff run signoff/trim_dac.toml` of 2026-12-21 08:03 UTC, SIGNOFF PASS):

| corner | unit, full range (uA) | unit, low-power range (uA) | full scale, full (uA) | full scale, low (uA) | least step, full / low (units) | settling after range_hi rises / falls (ns) | supply current, full / low (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.497 | 0.252 | 31.3 | 15.9 | 0.99 / 0.98 | 88 / 114 | 22.1 / 11.1 |
| ss_cold | 0.431 | 0.219 | 27.1 | 13.8 | 0.81 / 0.85 | 96 / 127 | 19.4 / 9.8 |
| ff_hot | 0.565 | 0.287 | 35.6 | 18.1 | 1.05 / 1.05 | 85 / 110 | 24.9 / 12.6 |

The search runs in one ngspice session of the whole modulator for each corner or mismatch sample: the output phasor at the LO with both inputs at their common mode at code zero, with each DAC at a probe code, and at the codes solved from them, once corrected, and then a tone run at the codes found. Each range is searched on its own. The other range's codes show the carrier when the codes are not changed with range_hi, and the codes held at -20 C and 85 C show its drift in the same mismatch draw. One code is the carrier step of one unit, below the wanted sideband. `make trim CORNER=tt SEED=1` runs the same search on the 16 samples of a seed and lists the codes and the carrier before and after (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC):

| range | where | untrimmed (dB) | trimmed (dB) | codes i, q | other range's codes (dB) | codes held at -20 C (dB) | codes held at 85 C (dB) | one code (dB) | sideband at the codes (dB) |
|---|---|---|---|---|---|---|---|---|---|
| full | tt | 90.7 | 90.1 | 0, 0 | 90.7 | 89.0 | 92.0 | 62.6 | 116.3 |
| full | ss_cold | 87.7 | 87.7 | 0, 0 | 87.7 | 87.7 | 90.2 | 63.3 | 115.2 |
| full | ff_hot | 94.3 | 92.5 | 0, 0 | 94.3 | 89.6 | 94.3 | 62.0 | 118.5 |
| full | tt, worst of 16 | 37.3 | 65.7 | | 38.5 | 54.2 | 53.1 | 61.9 | 47.2 |
| low-power | tt | 91.1 | 92.0 | 0, 0 | 91.1 | 89.6 | 92.0 | 63.4 | 107.1 |
| low-power | ss_cold | 88.6 | 89.7 | 0, 0 | 88.6 | 88.6 | 90.6 | 64.1 | 105.7 |
| low-power | ff_hot | 93.4 | 93.8 | 0, 0 | 93.4 | 89.7 | 93.4 | 62.8 | 108.5 |
| low-power | tt, worst of 16 | 34.4 | 65.4 | | 39.5 | 52.0 | 51.4 | 62.5 | 46.2 |

![Carrier before and after the trim](trim.png)

Carrier suppression of each mismatch sample at tt before the trim (open) and in the tone run at the codes found (filled), in both ranges (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

The search cancels the carrier with both inputs at their common mode. With a tone applied, the carrier also holds a part that depends on the signal, which the search does not see, so the tone run's trimmed carrier differs from the search's own residual by a few dB either way.

## LO drive and compression

![Gain against LO amplitude and compression](drive.png)

On the left, SSB conversion gain against the LO amplitude per side at tt in the full range, from the transistors (`extracted`) and from the model (`model`), both by `make lo-drive CORNER=tt` of 2026-12-21 08:06 UTC. The dotted line is the nominal 100 mV per side (400 mVpp differential). On the right, SSB gain of the model against the tone amplitude with the tt parameters of both ranges (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC). The dotted line is the 150 mV operating level. The model's third-order coefficients are fitted to DC levels up to 300 mV, so the curves end there. At 300 mV the model's gain lies 0.20 dB below its small-signal value in the full range and 0.34 dB in the low-power range. In both ranges the model's 1 dB compression point lies beyond the fit, so it is not given, and these runs do not measure compression on the transistors.

## Behavioural model

The model gives the output envelope as y = G [(1 + e) I' (1 - kI I'^2) + j exp(-j phi) Q' (1 - kQ Q'^2) + dI + j dQ] + n with the trim DACs at zero, where I' and Q' are the baseband inputs through one real pole each, pI and pQ, the cells' own paths ahead of their switches. Its parameters are taken at each corner from one session of the whole modulator with the extracted core, by the benches model (full range) and model_lo (low-power range) (`model`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC). The output noise density is an estimate from .noise with the switches held in each of their four states, averaged in power.

dI and dQ are the carrier referred to the input. They are read at the LO frequency with both inputs at their common mode, so they hold the input offsets and the LO feedthrough together. Without mismatch, as in the table, they come from the drawn core's LO feedthrough through its wiring. The complex third-order coefficients kI and kQ of each cell on its own input are fitted to DC levels up to 300 mV. The pole is an empirical single-pole fit of the gain against LO frequency and is valid only from 1.6 to 2.8 GHz. pI and pQ are fitted to each path's phase at 40 MHz in AC runs with the switches held, both referred to the I pins, and are none in a parameter record made before they were measured.

| range | corner | gain (dB) | gain phase (deg) | e (%) | phi (deg) | kI (1/V2) | kI phase (deg) | kQ (1/V2) | kQ phase (deg) | dI (mV) | dQ (mV) | noise (nV/rtHz) | fitted pole (GHz) | pI (GHz) | pQ (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| full | tt | -4.02 | -115.7 | 0.008 | 0.002 | 0.375 | 24.4 | 0.375 | 24.4 | -0.003 | 0.004 | 4.79 | 4.74 | 3.646 | 3.646 |
| full | ss_cold | -2.97 | -109.4 | 0.005 | 0.000 | 0.202 | 14.3 | 0.202 | 14.3 | -0.004 | 0.005 | 4.79 | 4.40 | 8.075 | 8.075 |
| full | ff_hot | -6.42 | -121.9 | 0.013 | 0.003 | 0.551 | 23.4 | 0.551 | 23.4 | -0.002 | 0.002 | 4.43 | 4.69 | 2.318 | 2.318 |
| low-power | tt | -9.08 | -107.9 | 0.009 | 0.001 | 0.594 | -13.8 | 0.594 | -13.8 | -0.003 | 0.003 | 3.98 | 4.08 | 2.926 | 2.926 |
| low-power | ss_cold | -7.90 | -101.8 | 0.006 | 0.000 | 0.535 | -26.0 | 0.535 | -26.0 | -0.004 | 0.004 | 3.94 | 3.69 | 13.727 | 13.725 |
| low-power | ff_hot | -11.35 | -113.5 | 0.013 | 0.002 | 0.720 | -4.6 | 0.720 | -4.7 | -0.002 | 0.002 | 3.89 | 4.24 | 1.624 | 1.624 |

The model's SSB conversion gain against the extracted core's tone run in the same session, at 2.4 GHz and, moved along the model's pole, at the other LO frequencies of the model_sweep testbench (`model` against `extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC). The pole is fitted at 1.6, 2.4 and 2.8 GHz, so only a frequency between those is a prediction.

| range | corner | LO (GHz) | model (dB) | extracted (dB) | difference (dB) |
|---|---|---|---|---|---|
| full | tt | 2.4 | -4.07 | -4.06 | -0.02 |
| full | ss_cold | 2.4 | -3.00 | -2.98 | -0.02 |
| full | ff_hot | 2.4 | -6.50 | -6.49 | -0.01 |
| low-power | tt | 2.4 | -9.16 | -9.13 | -0.03 |
| low-power | ss_cold | 2.4 | -7.97 | -7.93 | -0.04 |
| low-power | ff_hot | 2.4 | -11.46 | -11.43 | -0.03 |
| full | tt | 2.0 | -3.79 | -3.79 | -0.00 |
| full | ss_cold | 2.0 | -2.69 | -2.68 | -0.01 |
| full | ff_hot | 2.0 | -6.21 | -6.22 | +0.00 |

## 16-QAM

![16-QAM constellation and output spectrum of the model](qam16.png)

16-QAM at 40 MBd with a root-raised-cosine roll-off of 0.35, played through the model with the parameters of ss_cold sample 15, the worst of the 16 samples of the evm row. The constellation of the 4096 symbol record, with gain and carrier fitted out, gives an EVM of 0.35 %, against 0.35 % in the run. The spectrum is a Welch estimate over 16384 symbols and includes the model's output noise, which is an estimate from .noise with the switches held, averaged (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 08:02 UTC).

## Layout

| figure | value | source |
|---|---|---|
| area of iq_core | 16,098 um2 | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| DRC | pass, no violation | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| LVS | pass, 30 devices and 19 ports match | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| core_sideband at tt (at least 28 dB) | 115.8 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| core_sideband at ss_cold (at least 28 dB) | 116.2 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| core_sideband at ff_hot (at least 28 dB) | 118.3 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |

| cell | area | source |
|---|---|---|
| iq_core | 16,098 um2 | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 07:39 UTC |
| bias_mirror | 1,759 um2 | `extracted`, `signoff run signoff/bias_mirror.toml` of 2026-12-21 07:38 UTC, SIGNOFF PASS |
| lo_buffer | 5,539 um2 | `extracted`, `signoff run signoff/lo_buffer.toml` of 2026-12-21 07:43 UTC, SIGNOFF PASS |
| output_follower | 1,980 um2 | `extracted`, `signoff run signoff/output_follower.toml` of 2026-12-21 07:43 UTC, SIGNOFF PASS |
| rawiqmodulator | 77,588 um2 | `extracted`, `signoff run signoff/rawiqmodulator_top.toml` of 2026-12-21 08:03 UTC, SIGNOFF PASS |
| trim_dac | 1,672 um2 | `extracted`, `signoff run signoff/trim_dac.toml` of 2026-12-21 08:03 UTC, SIGNOFF PASS |

![iq_core as drawn](iq_core_layout.png)

The picture is rendered from the drawn GDS by layout/render.py (`make doc/iq_core_layout.png`). The I cell lies on the left, the Q cell, its mirror image, on the right, and the summing load resistors on the centre line.
