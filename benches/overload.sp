overload: high range, 622 mb/s prbs7, 2 mapp
.include ip/clevo.spice
.include benches/photodiode.inc
.include benches/patterns/prbs7_622m_2m.spice

* supply, reference, range pin high
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* pattern into the photodiode, replica at the pattern mean
xpattern 0 pd prbs7_622m_2m
xpd pd in photodiode
iref 0 ref_in 1m

xdut in ref_in outp outn range_hi ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn) v(in)
tran 1p 409n 0 2p
meas tran in_peak_v max v(in) from=204n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(outp) v(outn)
.endc
.end
