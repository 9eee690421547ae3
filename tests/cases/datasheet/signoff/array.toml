include = "signoff/array.limits.toml"

[library]
cells = ["cap_array"]
layout = "build/layout/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "dnl"
deck = "benches/dnl.sp"
