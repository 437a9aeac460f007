include = "signoff/iq_core.limits.toml"

[[bench]]
name = "core"
deck = "benches/core.sp"
