.subckt amp in out vdd vss
xpair out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
