# rawiqmodulator

rawiqmodulator is a quadrature upconversion modulator for a 2.4 GHz ISM-band transmitter on SKY130 transistors (sky130A). The I baseband drives a double-balanced Gilbert cell switched by the 0 degree LO, and the Q baseband a second cell switched by the lagging LO. Both cells feed one resistive load, in which the lower sidebands add and the upper sidebands cancel, so the image is rejected without a filter. CML buffers drive the switching quads, source followers drive the PA driver, and a bias mirror fed by a 50 uA reference sets every tail and sink current in one of two ranges. range_hi = 1 selects the full range (hi) and range_hi = 0 the low-power range (lo).

Every block is drawn: the core iq_core (both Gilbert cells and the summing load), the LO buffer, the output followers and the bias mirror, each by a layout script of its own. Every testbench of the modulator simulates each block from its extracted layout, with estimates of the wires between the blocks.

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

The output must be AC coupled to the PA driver, because its common mode follows vdd and the range current.

## Specification

Every figure in the table is from `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC, which ended in SIGNOFF PASS. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows give the worst of their fixed-seed samples. Sample numbers of different rows are different draws unless their decks have the same structure. The model's session in the full range has the structure of tx_hi and draws the same values sample by sample, but `make mc` and benches of other structure draw other values. The margin is the distance to the nearest limit and is negative where the limit is missed. Stretch rows are printed and gate nothing.

| row | limit | where | figure | margin | status | source |
|---|---|---|---|---|---|---|
| function_typical | at least -8 dB | tt | -4.088 dB | 3.912 dB | met | `extracted` |
| gain | at least -8 dB | tt | -4.088 dB | 3.912 dB | met | `extracted` |
| gain | at least -8 dB | ss_cold | -3.027 dB | 4.973 dB | met | `extracted` |
| gain | at least -8 dB | ff_hot | -6.466 dB | 1.534 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | tt | 0.5024 dB | 0.9976 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ss_cold | 0.5423 dB | 0.9577 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ff_hot | 0.5307 dB | 0.9693 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | tt | 0.5812 dB | 0.9188 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ss_cold | 0.6743 dB | 0.8257 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ff_hot | 0.5638 dB | 0.9362 dB | met | `extracted` |
| sideband_hi | at least 28 dB | tt | 125.1 dB | 97.05 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ss_cold | 116.6 dB | 88.57 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ff_hot | 131 dB | 103 dB | met | `extracted` |
| sideband_lo | at least 28 dB | tt | 126.6 dB | 98.55 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ss_cold | 118.5 dB | 90.48 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ff_hot | 137 dB | 109 dB | met | `extracted` |
| sideband_hi_mismatch | at least 28 dB | tt, 16 samples | 41.98 dB, worst (tt sample 12) | 13.98 dB | met | `extracted` |
| sideband_lo_mismatch | at least 28 dB | tt, 16 samples | 41.95 dB, worst (tt sample 12) | 13.95 dB | met | `extracted` |
| carrier_hi_mismatch | at least 25 dB | tt, 16 samples | 36.5 dB, worst (tt sample 11) | 11.5 dB | met | `extracted` |
| carrier_lo_mismatch | at least 25 dB | tt, 16 samples | 35.9 dB, worst (tt sample 4) | 10.9 dB | met | `extracted` |
| power_hi | at most 37 mW | tt | 26.25 mW | 10.75 mW | met | `extracted` |
| power_lo_ratio | at most 0.6 | tt | 0.5424 | 0.0576 | met | `extracted` |
| model_agreement | at most 0.5 dB | tt | 0.0233 dB | 0.4767 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ss_cold | 0.0285 dB | 0.4715 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ff_hot | 0.0171 dB | 0.4829 dB | met | `model` against `extracted` |
| evm (stretch) | at most 4 % | ss_cold, 16 samples | 0.7768 %, worst (ss_cold sample 12) | 3.223 % | met | `model` |
| tail_headroom | at least 0 V | tt | 0.1284 V | 0.1284 V | met | `schematic` |
| tail_headroom | at least 0 V | ss_cold | 0.0901 V | 0.0901 V | met | `schematic` |
| tail_headroom | at least 0 V | ff_hot | 0.1687 V | 0.1687 V | met | `schematic` |
| transconductor_headroom | at least 0 V | tt | 0.3472 V | 0.3472 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ss_cold | 0.1876 V | 0.1876 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ff_hot | 0.5239 V | 0.5239 V | met | `schematic` |
| switch_headroom | at least 0 V | tt | 0.5136 V | 0.5136 V | met | `schematic` |
| switch_headroom | at least 0 V | ss_cold | 0.522 V | 0.522 V | met | `schematic` |
| switch_headroom | at least 0 V | ff_hot | 0.4884 V | 0.4884 V | met | `schematic` |
| sink_headroom | at least 0 V | tt | 0.1897 V | 0.1897 V | met | `schematic` |
| sink_headroom | at least 0 V | ss_cold | 0.0545 V | 0.0545 V | met | `schematic` |
| sink_headroom | at least 0 V | ff_hot | 0.3332 V | 0.3332 V | met | `schematic` |
| load_dc | -1 to 1 uA | tt | 0.0315 uA | 0.9685 uA | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | tt | 0.7255 V | 0.3255 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ss_cold | 0.4664 V | 0.0664 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ff_hot | 1.007 V | 0.293 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | tt | 0.9178 V | 0.3822 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ss_cold | 0.665 V | 0.265 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ff_hot | 1.189 V | 0.1113 V | met | `extracted` |
| range_settle_lo | at most 50 ns | tt | 2.708 ns | 47.29 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ss_cold | 3.125 ns | 46.88 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ff_hot | 2.708 ns | 47.29 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | tt | 17.29 ns | 32.71 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ss_cold | 33.12 ns | 16.88 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ff_hot | 17.29 ns | 32.71 ns | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | tt | 83.46 dB | 3.458 dB | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | ss_cold | 83.69 dB | 3.686 dB | met | `extracted` |
| carrier_hi_nominal | at least 80 dB | ff_hot | 84.79 dB | 4.787 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | tt | 90.09 dB | 10.09 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | ss_cold | 89.86 dB | 9.862 dB | met | `extracted` |
| carrier_lo_nominal | at least 80 dB | ff_hot | 91.53 dB | 11.53 dB | met | `extracted` |
| summing_node_cap | at most 200 fF | tt | 192.7 fF | 7.308 fF | met | `extracted` |
| summing_node_cap | at most 200 fF | ss_cold | 198.9 fF | 1.127 fF | met | `extracted` |
| summing_node_cap | at most 200 fF | ff_hot | 189.2 fF | 10.8 fF | met | `extracted` |
| model_sideband_agreement | at most 1.5 dB | tt, 16 samples | 1.262 dB, worst (tt sample 11) | 0.2381 dB | met | `model` against `extracted` |
| model_sweep_agreement | at most 0.25 dB | tt | 0.0008 dB | 0.2492 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | tt | 0.0314 dB | 0.4686 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ss_cold | 0.0339 dB | 0.4661 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ff_hot | 0.0302 dB | 0.4698 dB | met | `model` against `extracted` |
| model_sideband_lo | at least 28 dB | tt | 87.1 dB | 59.1 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ss_cold | 90.68 dB | 62.68 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ff_hot | 83.42 dB | 55.42 dB | met | `model` |

The rows model_agreement, model_sideband_agreement, model_sweep_agreement and model_agreement_lo compare the model with the extracted core. The figure is the absolute difference between the model and the transistors' tone run of the same session, at the same corner or sample.

## Supply power

Supply power with signals applied, from the power testbench (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC).

| corner | full range (mW) | low-power range (mW) | ratio |
|---|---|---|---|
| tt | 26.3 | 14.2 | 0.542 |
| ss_cold | 22.5 | 12.3 | 0.545 |
| ff_hot | 29.9 | 16.2 | 0.541 |

At tt the full range draws 26.3 mW and the low-power range 14.2 mW.

## Conversion gain against LO frequency

![SSB conversion gain against LO frequency](gain_vs_lo.png)

SSB conversion gain at LO 1.6, 2.0, 2.4 and 2.8 GHz with a 40 MHz tone in both ranges at every corner, from the sweep testbenches (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC).

## Output spectrum

![Output spectrum at tt](spectrum_tt.png)

Differential output at tt in the full range with the LO at 2.4 GHz and a 40 MHz tone, as the FFT of the last baseband period of tx_hi. The wanted sideband lies at 2.36 GHz, the carrier at 2.40 GHz (-83 dBc) and the image at 2.44 GHz (-125 dBc), at the numerical floor of the simulation without mismatch (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC).

## Mismatch

![Sideband and carrier suppression over mismatch samples](mismatch.png)

Sideband and carrier suppression in both ranges over the fixed-seed mismatch samples at tt, with the limit of each row dashed (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC).

## LO drive and compression

![Gain against LO amplitude and compression](drive.png)

On the left, SSB conversion gain against the LO amplitude per side at tt in the full range, from the transistors (`extracted`) and from the model (`model`), both by `make lo-drive CORNER=tt` of 2026-12-21 00:59 UTC. The dotted line is the nominal 100 mV per side (400 mVpp differential). On the right, SSB gain of the model against the tone amplitude with the tt parameters of both ranges (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC). The dotted line is the 150 mV operating level. The model's third-order coefficient is fitted to DC levels up to 150 mV, so the curves end there. At 150 mV the model's gain lies 0.04 dB below its small-signal value in the full range and 0.22 dB in the low-power range. In both ranges the model's 1 dB compression point lies beyond the fit, so it is not given, and these runs do not measure compression on the transistors.

## Behavioural model

The model gives the output envelope as y = G [(1 + e) I + j exp(-j phi) Q] (1 - c3 |u|^2) + G (dI + j dQ) + n with u = I + j Q. Its parameters are taken at each corner from one session of the whole modulator with the extracted core, by the benches model (full range) and model_lo (low-power range) (`model`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC). The output noise density is an estimate from .noise with the switches held in each of their four states, averaged in power.

dI and dQ are the carrier referred to the input. They are read at the LO frequency with both inputs at their common mode, so they hold the input offsets and the LO feedthrough together. Without mismatch, as in the table, they come from the drawn core's LO feedthrough through its wiring. The third-order coefficient c3 is fitted to DC levels up to 150 mV. The pole is an empirical single-pole fit of the gain against LO frequency and is valid only from 1.6 to 2.8 GHz.

| range | corner | gain (dB) | gain phase (deg) | e (%) | phi (deg) | c3 (1/V2) | dI (mV) | dQ (mV) | noise (nV/rtHz) | fitted pole (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| full | tt | -4.08 | -115.8 | 0.008 | 0.002 | 0.184 | -0.009 | -0.005 | 4.81 | 4.72 |
| full | ss_cold | -3.04 | -109.4 | 0.005 | 0.000 | 0.066 | -0.009 | -0.006 | 4.80 | 4.38 |
| full | ff_hot | -6.42 | -122.1 | 0.013 | 0.003 | 0.327 | -0.008 | -0.004 | 4.45 | 4.71 |
| low-power | tt | -5.83 | -107.6 | 0.009 | 0.000 | 1.122 | -0.002 | -0.005 | 3.97 | 4.01 |
| low-power | ss_cold | -4.52 | -101.3 | 0.006 | 0.000 | 0.990 | -0.002 | -0.005 | 3.93 | 3.62 |
| low-power | ff_hot | -8.32 | -113.4 | 0.013 | 0.001 | 1.309 | -0.002 | -0.004 | 3.89 | 4.21 |

The model's SSB conversion gain against the extracted core's tone run in the same session, at 2.4 GHz and, moved along the model's pole, at the band edges (`model` against `extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC). The band edges are the frequencies at which the pole was fitted, so the rows there check the fit and not a prediction.

| range | corner | LO (GHz) | model (dB) | extracted (dB) | difference (dB) |
|---|---|---|---|---|---|
| full | tt | 2.4 | -4.11 | -4.09 | -0.02 |
| full | ss_cold | 2.4 | -3.06 | -3.03 | -0.03 |
| full | ff_hot | 2.4 | -6.48 | -6.47 | -0.02 |
| low-power | tt | 2.4 | -6.05 | -6.02 | -0.03 |
| low-power | ss_cold | 2.4 | -4.71 | -4.68 | -0.03 |
| low-power | ff_hot | 2.4 | -8.57 | -8.54 | -0.03 |
| full | tt | 1.6 | -3.59 | -3.59 | -0.00 |
| full | tt | 2.8 | -4.42 | -4.42 | -0.00 |

## 16-QAM

![16-QAM constellation and output spectrum of the model](qam16.png)

16-QAM at 40 MBd with a root-raised-cosine roll-off of 0.35, played through the model with the parameters of ss_cold sample 12, the worst of the 16 samples of the evm row. The constellation of the 4096 symbol record, with gain and carrier fitted out, gives an EVM of 0.78 %, against 0.78 % in the run. The spectrum is a Welch estimate over 16384 symbols and includes the model's output noise, which is an estimate from .noise with the switches held, averaged (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-21 01:06 UTC).

## Layout

| figure | value | source |
|---|---|---|
| area of iq_core | 16,098 um2 | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| DRC | pass, no violation | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| LVS | pass, 24 devices and 14 ports match | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| core_sideband at tt (at least 28 dB) | 124 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| core_sideband at ss_cold (at least 28 dB) | 117 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| core_sideband at ff_hot (at least 28 dB) | 133 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |

| cell | area | source |
|---|---|---|
| iq_core | 16,098 um2 | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-21 00:46 UTC |
| bias_mirror | 1,759 um2 | `extracted`, `signoff run signoff/bias_mirror.toml` of 2026-12-21 00:46 UTC, SIGNOFF PASS |
| lo_buffer | 5,539 um2 | `extracted`, `signoff run signoff/lo_buffer.toml` of 2026-12-21 00:52 UTC, SIGNOFF PASS |
| output_follower | 1,980 um2 | `extracted`, `signoff run signoff/output_follower.toml` of 2026-12-21 00:52 UTC, SIGNOFF PASS |
| rawiqmodulator | 77,588 um2 | `extracted`, `signoff run signoff/rawiqmodulator_top.toml` of 2026-12-21 01:06 UTC, SIGNOFF PASS |

![iq_core as drawn](iq_core_layout.png)

The picture is rendered from the drawn GDS by layout/render.py (`make doc/iq_core_layout.png`). The I cell lies on the left, the Q cell, its mirror image, on the right, and the summing load resistors on the centre line.
