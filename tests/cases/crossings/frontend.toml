include = "limits.toml"

[library]
cells = ["feedback_bank", "integrator"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "bank"
deck = "benches/bank.sp"

[[bench]]
name = "zt"
deck = "benches/zt.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "ringdown"
deck = "benches/ringdown.sp"
