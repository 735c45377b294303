.subckt tia_resistors a b c vss
xrfa a b vss sky130_fd_pr__res_high_po w=1 l=2 $ kept
xrfb b c vss sky130_fd_pr__res_high_po w=1 l=5 $ added
xrga a d vss sky130_fd_pr__res_high_po w=2 l=10
xrgb d c vss sky130_fd_pr__res_high_po w=1 l=1
.ends
