include = "signoff/front.limits.toml"
name = "front"

[library]
cells = ["front"]
schematic = "ip/{cell}.spice"
layout = "build/{cell}.gds"
parasitics = "c"

[[bench]]
name = "front"
deck = "benches/front.sp"
