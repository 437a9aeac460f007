include = "signoff/rawiqmodulator.limits.toml"

[library]
cells = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "iq_core"
layout = "build/layout/iq_core.gds"
extracted = "build/layout/iq_core.merged.spice"
schematic = ["spice/iq_core.spice"]

[[bench]]
name = "tx_hi"
deck = "benches/tx_hi.sp"
post = "python3 -m rawiqmodulator.spectrum tx --fbb 40e6 --flo 2.4e9 --raw tx.raw"

[[bench]]
name = "tx_lo"
deck = "benches/tx_lo.sp"
post = "python3 -m rawiqmodulator.spectrum tx --fbb 40e6 --flo 2.4e9 --raw tx.raw"

[[bench]]
name = "sweep_hi"
deck = "benches/sweep_hi.sp"

[[bench]]
name = "sweep_lo"
deck = "benches/sweep_lo.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "headroom"
command = "python3 -m rawiqmodulator.schematic benches/headroom.sp --figures tail_margin_v"
cell = ["lo_buffer", "output_follower", "bias_mirror"]

[[bench]]
name = "model"
command = "python3 -m rawiqmodulator.characterise model benches/model_hi.sp"
cell = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]

[[bench]]
name = "model_lo"
command = "python3 -m rawiqmodulator.characterise model benches/model_lo.sp"
cell = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]

[[bench]]
name = "model_sweep"
command = "python3 -m rawiqmodulator.characterise sweep benches/model_hi.sp"
cell = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]

[[bench]]
name = "qam16"
command = "python3 -m rawiqmodulator.characterise qam16 benches/model_hi.sp"
cell = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]

[[spec]]
name = "tail_headroom"
figure = "headroom.tail_margin_v"
min = 0
unit = "V"
about = "gilbert tail vds over vdsat"

[[spec]]
name = "range_settle_hi"
figure = "power.settle_hi_ns"
max = 50
unit = "ns"
about = "supply current settles after range_hi rises"

[[bench]]
name = "trim"
command = "python3 -m rawiqmodulator.trim session benches/trim.sp"
cell = ["lo_buffer", "output_follower", "bias_mirror", "iq_core"]

[[spec]]
name = "trim_carrier_hi"
figure = "trim.carrier_hi_db"
min = 55
unit = "dB"
about = "wanted sideband over carrier at the trim codes, full range"

[[spec]]
name = "trim_carrier_hi_mismatch"
figure = "trim.carrier_hi_db"
min = 55
unit = "dB"
samples = 2
about = "wanted sideband over carrier at the trim codes, full range, every mismatch sample at typical"
