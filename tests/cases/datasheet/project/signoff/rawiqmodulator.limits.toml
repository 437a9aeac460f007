kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function_typical"
figure = "tx_hi.gain_db"
min = -8
unit = "dB"
corners = ["tt"]
reason = "typical alone"
about = "whole modulator upconverts to the lower sideband"

[[spec]]
name = "gain"
figure = "tx_hi.gain_db"
min = -8
unit = "dB"
about = "SSB conversion gain, full range"

[[spec]]
name = "flatness_hi"
figure = "sweep_hi.flatness_db"
max = 1.5
unit = "dB"
about = "gain change over the LO band, full range"

[[spec]]
name = "flatness_lo"
figure = "sweep_lo.flatness_db"
max = 1.5
unit = "dB"
about = "gain change over the LO band, low-power range"

[[spec]]
name = "sideband_hi_mismatch"
figure = "tx_hi.sideband_db"
min = 28
unit = "dB"
samples = 4
about = "sideband suppression, full range, mismatch"

[[spec]]
name = "sideband_lo_mismatch"
figure = "tx_lo.sideband_db"
min = 28
unit = "dB"
samples = 4
about = "sideband suppression, low-power range, mismatch"

[[spec]]
name = "carrier_hi_mismatch"
figure = "tx_hi.carrier_db"
min = 25
unit = "dB"
samples = 4
about = "carrier suppression, full range, mismatch"

[[spec]]
name = "carrier_lo_mismatch"
figure = "tx_lo.carrier_db"
min = 25
unit = "dB"
samples = 4
about = "carrier suppression, low-power range, mismatch"

[[spec]]
name = "power_hi"
figure = "power.hi_mw"
max = 37
unit = "mW"
corners = ["tt"]
reason = "typical alone"
about = "supply power, full range"

[[spec]]
name = "power_lo_ratio"
figure = "power.lo_ratio"
max = 0.6
corners = ["tt"]
reason = "typical alone"
about = "low-power over full-range supply power"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "model against transistors on SSB gain"

[[spec]]
name = "evm"
figure = "qam16.evm_pct"
max = 4
unit = "%"
stretch = true
corners = ["ss_cold"]
samples = 3
reason = "slow corner, worst mismatch"
about = "16-QAM EVM on the model"
