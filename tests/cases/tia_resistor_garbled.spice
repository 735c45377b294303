.subckt tia_resistors a b c vss
xrfa a b vss sky130_fd_pr__res_high_po w=1 length=2
.ends
