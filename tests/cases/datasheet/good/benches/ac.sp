ac: transimpedance of the channel
.include ip/top.spice
vdd vdd 0 {vdd}
iin 0 in dc 10u ac 1
xdut in out vdd 0 top
.end
