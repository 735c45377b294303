* photodiode capacitance and bond wire, 1 nh with q of 20 at 1 ghz
.subckt photodiode pd in
cdiode pd 0 600f
lbond pd bond 1n
rbond bond in 0.314
.ends
