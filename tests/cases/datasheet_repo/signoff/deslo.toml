# Made-up configuration for doc/datasheet.py's tests: pfd drawn, lpf not.
include = "signoff/deslo.limits.toml"

[library]
cells = ["pfd", "lpf"]
schematic = "blocks/{cell}.spice"
bench = "model"

[[cell]]
name = "pfd"
layout = "build/layout/pfd.gds"

[[bench]]
name = "model"
command = "true"
cell = ["pfd", "lpf"]

[[bench]]
name = "loop"
command = "true"
cell = ["pfd", "lpf"]

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL"
