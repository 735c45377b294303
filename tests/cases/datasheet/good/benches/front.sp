front: front end alone with its load
.include ip/amp.spice
vdd vdd 0 {vdd}
iin 0 in dc 10u ac 1
xfront in mid vdd 0 front
xload mid out vdd 0 amp
.end
