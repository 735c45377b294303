eye: channel with a pattern
vdd vdd 0 {vdd}
iin 0 in pulse(0 20u 0 10p 10p 390p 800p)
xdut in out vdd 0 top
.end
