.subckt top in out vdd vss
xfront in mid vdd vss front
xamp mid out vdd vss amp
.ends
