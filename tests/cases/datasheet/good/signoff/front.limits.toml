kind = "analog"
kit = "sky130"

[[spec]]
name = "front_bw"
figure = "front.bw_mhz"
min = 500
unit = "MHz"
about = "Bandwidth of the front end alone"
