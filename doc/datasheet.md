# rawiqmodulator

rawiqmodulator is a quadrature upconversion modulator for a 2.4 GHz ISM-band transmitter on SKY130 transistors (sky130A). The I baseband drives a double-balanced Gilbert cell switched by the 0 degree LO, and the Q baseband a second cell switched by the lagging LO. Both cells feed one resistive load, in which the lower sidebands add and the upper sidebands cancel, so the image is rejected without a filter. CML buffers drive the switching quads, source followers drive the PA driver, and a bias mirror fed by a 50 uA reference sets every tail and sink current in one of two ranges. range_hi = 1 selects the full range (hi) and range_hi = 0 the low-power range (lo).

The drawn core iq_core contains both Gilbert cells and the summing load. Every testbench simulates it from its extracted layout, and the LO buffers, the followers and the bias mirror from their schematics.

Every figure in this datasheet is tagged with its origin. `extracted` is a testbench of the modulator with iq_core from its extracted layout, `schematic` a testbench with every block from its schematic, and `model` a figure of the Python behavioural model, whose parameters are taken from runs of the modulator with the extracted core.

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

Every figure in the table is from `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC, which ended in SIGNOFF PASS. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows give the worst of their fixed-seed samples. The margin is the distance to the nearest limit and is negative where the limit is missed. Stretch rows are printed and gate nothing.

| row | limit | where | figure | margin | status | source |
|---|---|---|---|---|---|---|
| function_typical | at least -8 dB | tt | -4.401 dB | 3.599 dB | met | `extracted` |
| gain | at least -8 dB | tt | -4.401 dB | 3.599 dB | met | `extracted` |
| gain | at least -8 dB | ss_cold | -3.338 dB | 4.662 dB | met | `extracted` |
| gain | at least -8 dB | ff_hot | -6.688 dB | 1.312 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | tt | 0.6 dB | 0.9 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ss_cold | 0.6651 dB | 0.8349 dB | met | `extracted` |
| flatness_hi | at most 1.5 dB | ff_hot | 0.5992 dB | 0.9008 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | tt | 0.7089 dB | 0.7911 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ss_cold | 0.8363 dB | 0.6637 dB | met | `extracted` |
| flatness_lo | at most 1.5 dB | ff_hot | 0.6425 dB | 0.8575 dB | met | `extracted` |
| sideband_hi | at least 28 dB | tt | 129.8 dB | 101.8 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ss_cold | 116.8 dB | 88.84 dB | met | `extracted` |
| sideband_hi | at least 28 dB | ff_hot | 142.5 dB | 114.5 dB | met | `extracted` |
| sideband_lo | at least 28 dB | tt | 126.7 dB | 98.74 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ss_cold | 118.3 dB | 90.27 dB | met | `extracted` |
| sideband_lo | at least 28 dB | ff_hot | 137.3 dB | 109.3 dB | met | `extracted` |
| sideband_hi_mismatch | at least 28 dB | tt, 16 samples | 43.74 dB, worst (tt sample 1) | 15.74 dB | met | `extracted` |
| sideband_lo_mismatch | at least 28 dB | tt, 16 samples | 44.76 dB, worst (tt sample 1) | 16.76 dB | met | `extracted` |
| carrier_hi_mismatch | at least 25 dB | tt, 16 samples | 33.23 dB, worst (tt sample 2) | 8.228 dB | met | `extracted` |
| carrier_lo_mismatch | at least 25 dB | tt, 16 samples | 36.9 dB, worst (tt sample 2) | 11.9 dB | met | `extracted` |
| power_hi | at most 37 mW | tt | 26.27 mW | 10.73 mW | met | `extracted` |
| power_lo_ratio | at most 0.6 | tt | 0.5421 | 0.0579 | met | `extracted` |
| model_agreement | at most 0.5 dB | tt | 0.0317 dB | 0.4683 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ss_cold | 0.0382 dB | 0.4618 dB | met | `model` against `extracted` |
| model_agreement | at most 0.5 dB | ff_hot | 0.0242 dB | 0.4758 dB | met | `model` against `extracted` |
| evm (stretch) | at most 4 % | ss_cold, 16 samples | 0.7528 %, worst (ss_cold sample 1) | 3.247 % | met | `model` |
| tail_headroom | at least 0 V | tt | 0.1288 V | 0.1288 V | met | `schematic` |
| tail_headroom | at least 0 V | ss_cold | 0.0904 V | 0.0904 V | met | `schematic` |
| tail_headroom | at least 0 V | ff_hot | 0.1691 V | 0.1691 V | met | `schematic` |
| transconductor_headroom | at least 0 V | tt | 0.3705 V | 0.3705 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ss_cold | 0.2047 V | 0.2047 V | met | `schematic` |
| transconductor_headroom | at least 0 V | ff_hot | 0.5538 V | 0.5538 V | met | `schematic` |
| switch_headroom | at least 0 V | tt | 0.5048 V | 0.5048 V | met | `schematic` |
| switch_headroom | at least 0 V | ss_cold | 0.5162 V | 0.5162 V | met | `schematic` |
| switch_headroom | at least 0 V | ff_hot | 0.4792 V | 0.4792 V | met | `schematic` |
| sink_headroom | at least 0 V | tt | 0.1895 V | 0.1895 V | met | `schematic` |
| sink_headroom | at least 0 V | ss_cold | 0.0543 V | 0.0543 V | met | `schematic` |
| sink_headroom | at least 0 V | ff_hot | 0.3331 V | 0.3331 V | met | `schematic` |
| load_dc | -1 to 1 uA | tt | 0.0225 uA | 0.9775 uA | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | tt | 0.7253 V | 0.3253 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ss_cold | 0.4661 V | 0.0661 V | met | `extracted` |
| output_common_mode_hi | 0.4 to 1.3 V | ff_hot | 1.007 V | 0.2932 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | tt | 0.9176 V | 0.3824 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ss_cold | 0.6647 V | 0.2647 V | met | `extracted` |
| output_common_mode_lo | 0.4 to 1.3 V | ff_hot | 1.189 V | 0.1114 V | met | `extracted` |
| range_settle_lo | at most 50 ns | tt | 3.125 ns | 46.88 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ss_cold | 3.125 ns | 46.88 ns | met | `extracted` |
| range_settle_lo | at most 50 ns | ff_hot | 3.125 ns | 46.88 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | tt | 16.46 ns | 33.54 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ss_cold | 31.46 ns | 18.54 ns | met | `extracted` |
| range_settle_hi | at most 50 ns | ff_hot | 16.46 ns | 33.54 ns | met | `extracted` |
| model_sideband_agreement | at most 1.5 dB | tt, 16 samples | 0.7292 dB, worst (tt sample 6) | 0.7708 dB | met | `model` against `extracted` |
| model_sweep_agreement | at most 0.25 dB | tt | 0.0042 dB | 0.2458 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | tt | 0.0416 dB | 0.4584 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ss_cold | 0.0473 dB | 0.4527 dB | met | `model` against `extracted` |
| model_agreement_lo | at most 0.5 dB | ff_hot | 0.0374 dB | 0.4626 dB | met | `model` against `extracted` |
| model_sideband_lo | at least 28 dB | tt | 84.95 dB | 56.95 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ss_cold | 87.55 dB | 59.55 dB | met | `model` |
| model_sideband_lo | at least 28 dB | ff_hot | 82.01 dB | 54.01 dB | met | `model` |

signoff marks the met rows of this run "met on the schematic", because the LO buffers, the followers and the bias mirror have no layout.

The rows model_agreement, model_sideband_agreement, model_sweep_agreement and model_agreement_lo compare the model with the extracted core. The figure is the absolute difference between the model and the transistors' tone run of the same session, at the same corner or sample.

## Supply power

Supply power with signals applied, from the power testbench (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

| corner | full range (mW) | low-power range (mW) | ratio |
|---|---|---|---|
| tt | 26.3 | 14.2 | 0.542 |
| ss_cold | 22.6 | 12.3 | 0.545 |
| ff_hot | 29.9 | 16.2 | 0.541 |

At tt the full range draws 26.3 mW and the low-power range 14.2 mW.

## Conversion gain against LO frequency

![SSB conversion gain against LO frequency](gain_vs_lo.png)

SSB conversion gain at LO 1.6, 2.0, 2.4 and 2.8 GHz with a 40 MHz tone in both ranges at every corner, from the sweep testbenches (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

## Output spectrum

![Output spectrum at tt](spectrum_tt.png)

Differential output at tt in the full range with the LO at 2.4 GHz and a 40 MHz tone, as the FFT of the last baseband period of tx_hi. The wanted sideband lies at 2.36 GHz, the carrier at 2.40 GHz (-60 dBc) and the image at 2.44 GHz (-130 dBc), at the numerical floor of the simulation without mismatch (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

## Mismatch

![Sideband and carrier suppression over mismatch samples](mismatch.png)

Sideband and carrier suppression in both ranges over the fixed-seed mismatch samples at tt, with the limit of each row dashed (`extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

## LO drive and compression

![Gain against LO amplitude and compression](drive.png)

On the left, SSB conversion gain against the LO amplitude per side at tt in the full range, from the transistors (`extracted`) and from the model (`model`), both by `make lo-drive CORNER=tt` of 2026-12-20 20:25 UTC. The dotted line is the nominal 100 mV per side (400 mVpp differential). On the right, SSB gain of the model against the tone amplitude with the tt parameters of both ranges (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC). The dotted line is the 150 mV operating level. The 1 dB compression point lies beyond 400 mV in the full range and at 311 mV in the low-power range, marked where it falls in the plot.

## Behavioural model

The model gives the output envelope as y = G [(1 + e) I + j exp(-j phi) Q] (1 - c3 |u|^2) + G (dI + j dQ) + n with u = I + j Q. Its parameters are taken at each corner from one session of the whole modulator with the extracted core, by the benches model (full range) and model_lo (low-power range) (`model`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC). The output noise density is an estimate from .noise with the switches held in each of their four states, averaged in power.

| range | corner | gain (dB) | gain phase (deg) | e (%) | phi (deg) | c3 (1/V2) | dI (mV) | dQ (mV) | noise (nV/rtHz) | pole (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| full | tt | -4.40 | -114.6 | 0.010 | 0.002 | 0.158 | -0.048 | -0.148 | 4.53 | 4.21 |
| full | ss_cold | -3.36 | -108.1 | 0.007 | 0.001 | 0.061 | -0.019 | -0.174 | 4.52 | 3.85 |
| full | ff_hot | -6.66 | -121.3 | 0.015 | 0.004 | 0.274 | -0.053 | -0.109 | 4.26 | 4.35 |
| low-power | tt | -6.14 | -106.5 | 0.011 | 0.000 | 1.125 | 0.020 | -0.088 | 3.79 | 3.58 |
| low-power | ss_cold | -4.83 | -99.8 | 0.008 | 0.000 | 1.009 | 0.034 | -0.099 | 3.72 | 3.19 |
| low-power | ff_hot | -8.58 | -112.9 | 0.016 | 0.001 | 1.273 | 0.010 | -0.071 | 3.76 | 3.90 |

The model's SSB conversion gain against the extracted core's tone run in the same session, at 2.4 GHz and, moved along the model's pole, at the band edges (`model` against `extracted`, `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

| range | corner | LO (GHz) | model (dB) | extracted (dB) | difference (dB) |
|---|---|---|---|---|---|
| full | tt | 2.4 | -4.43 | -4.40 | -0.03 |
| full | ss_cold | 2.4 | -3.38 | -3.34 | -0.04 |
| full | ff_hot | 2.4 | -6.71 | -6.69 | -0.02 |
| low-power | tt | 2.4 | -6.35 | -6.31 | -0.04 |
| low-power | ss_cold | 2.4 | -5.03 | -4.98 | -0.05 |
| low-power | ff_hot | 2.4 | -8.83 | -8.79 | -0.04 |
| full | tt | 1.6 | -3.80 | -3.80 | +0.00 |
| full | tt | 2.8 | -4.80 | -4.80 | +0.00 |

## 16-QAM

![16-QAM constellation and output spectrum of the model](qam16.png)

16-QAM at 40 MBd with a root-raised-cosine roll-off of 0.35, played through the model with the parameters of ss_cold sample 1, the worst of the 16 samples of the evm row. The constellation of the 4096 symbol record, with gain and carrier fitted out, gives an EVM of 0.75 %, against 0.75 % in the run. The spectrum is a Welch estimate over 16384 symbols and includes the model's output noise, which is an estimate from .noise with the switches held, averaged (`model`, computed by `make datasheet` from the parameters of `signoff run signoff/rawiqmodulator.toml` of 2026-12-20 20:41 UTC).

## Drawn core

| figure | value | source |
|---|---|---|
| area of iq_core | 13,010 um2 | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |
| DRC | pass, no violation | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |
| LVS | pass, 24 devices and 14 ports match | `extracted`, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |
| core_sideband at tt (at least 28 dB) | 129.8 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |
| core_sideband at ss_cold (at least 28 dB) | 116.8 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |
| core_sideband at ff_hot (at least 28 dB) | 142.5 dB, met | `extracted`, core bench, `signoff run signoff/iq_core.toml` of 2026-12-20 20:42 UTC |

![iq_core as drawn](iq_core_layout.png)

The picture is rendered from the drawn GDS by layout/render.py (`make doc/iq_core_layout.png`). The I cell lies on the left, the Q cell, its mirror image, on the right, and the summing load resistors on the centre line.
