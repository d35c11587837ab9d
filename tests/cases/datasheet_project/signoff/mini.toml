# small configuration for the datasheet table tests
include = "signoff/mini.limits.toml"

[library]
cells     = ["amp", "osc", "latch"]
schematic = "cells/{cell}.spice"

[[cell]]
name      = "osc"
layout    = "build/gds/osc.gds"
extracted = "build/extracted/osc.spice"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "latch_only"
deck = "benches/latch_only.sp"

[[spec]]
name   = "hold"
figure = "latch_only.hold_ns"
min    = 12
max    = 20
unit   = "ns"
about  = "Hold-off | after a bad sample"
