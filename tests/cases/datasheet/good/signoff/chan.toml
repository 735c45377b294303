include = "signoff/chan.limits.toml"
name = "chan"

[library]
cells = ["front", "amp"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "front"
layout = "build/front.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "headroom"
figure = "ac.headroom_mv"
min = 150
unit = "mV"
about = "Headroom of the input device"
corners = ["ss_cold"]
reason = "the budget is set at the corner with the least supply"

[[spec]]
name = "amp_gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Amplifier gain"
