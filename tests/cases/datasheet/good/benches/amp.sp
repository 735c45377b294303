amp: block bench
.include ip/amp.spice
vdd vdd 0 {vdd}
vin in 0 dc 0.6 ac 1
xdut in out vdd 0 amp
.end
