| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole modulator upconverts to the lower sideband | at least -8 | -4.4011 | dB | tt | -4.4011 | -4.4011 | met on the schematic |
| SSB conversion gain, full range | at least -8 | -6.6878 | dB | ff_hot | -6.6878 | -3.338 | met on the schematic |
| gain change over the LO band, full range | at most 1.5 | 0.6651 | dB | ss_cold | 0.5992 | 0.6651 | met on the schematic |
| gain change over the LO band, low-power range | at most 1.5 | 0.8363 | dB | ss_cold | 0.6425 | 0.8363 | met on the schematic |
| sideband suppression, full range, mismatch | at least 28 | 43.7415 | dB | tt sample 1 | 43.7415 | 56.7535 | met on the schematic |
| sideband suppression, low-power range, mismatch | at least 28 | 44.7584 | dB | tt sample 1 | 44.7584 | 60.5132 | met on the schematic |
| carrier suppression, full range, mismatch | at least 25 | 33.2278 | dB | tt sample 2 | 33.2278 | 44.3047 | met on the schematic |
| carrier suppression, low-power range, mismatch | at least 25 | 36.8974 | dB | tt sample 2 | 36.8974 | 49.7625 | met on the schematic |
| supply power, full range | at most 37 | 26.2683 | mW | tt | 26.2683 | 26.2683 | met on the schematic |
| low-power over full-range supply power | at most 0.6 | 0.5421 |  | tt | 0.5421 | 0.5421 | met on the schematic |
| model against transistors on SSB gain | at most 0.5 | 0.1845 | dB | ss_cold | 0.0096 | 0.1845 | met on the schematic |
| 16-QAM EVM on the model | at most 4 | 1.9419 | % | ss_cold sample 2 | 0.3831 | 1.9419 | met on the schematic (stretch) |
| gilbert tail vds over vdsat | at least 0 | -0.0124 | V | ss_cold | -0.0124 | 0.1674 | missed |
| supply current settles after range_hi rises | at most 50 |  | ns |  |  |  | not measured |
| wanted sideband over carrier at the trim codes, full range | at least 55 | 88.8 | dB | ss_cold | 88.8 | 92.3 | met |
| wanted sideband over carrier at the trim codes, full range, every mismatch sample at typical | at least 55 | 68.3 | dB | tt sample 2 | 68.3 | 71.9 | met |
