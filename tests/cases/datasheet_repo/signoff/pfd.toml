# Made-up configuration for doc/datasheet.py's tests.
include = "signoff/pfd.limits.toml"

[library]
cells = ["pfd"]
schematic = "blocks/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "pfd"
command = "true"
cell = "pfd"
