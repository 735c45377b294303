.subckt front in out vdd vss
xgain out in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 $ gain device
xload out vdd sky130_fd_pr__res_high_po w=1 l=10
.ends
