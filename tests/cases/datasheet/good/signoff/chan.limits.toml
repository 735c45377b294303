kind = "models"
kit = "sky130"

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 60
unit = "dBohm"
about = "Transimpedance"

[[spec]]
name = "bw_stretch"
figure = "ac.bw_mhz"
min = 900
unit = "MHz"
about = "Bandwidth, stretch"
stretch = true

[[spec]]
name = "noise"
figure = "ac.noise_na"
max = 200
unit = "nA"
about = "Input noise at 85 C"
at = {temp = 85}

[[spec]]
name = "eye"
figure = "eye.eye_ui"
min = 0.7
unit = "UI"
about = "Eye, every mismatch sample"
samples = 3

[[spec]]
name = "model_bw"
figure = "model.bw_error_pct"
max = 10
unit = "%"
about = "Model against transistors"
