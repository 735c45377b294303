link: prbs7 decided at 622 mb/s in the high range, then at 1.25 gb/s in the low range
.include ip/clevo.spice
.include benches/photodiode.inc
.include benches/patterns/prbs7_link_50u.spice

* supply and reference
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* range pin falls 1.7 ns into the 1.25 gb/s pattern, inside its settling period
vrange rsrc 0 pwl(0 {vdd} 244.4n {vdd} 245.4n 0)
rrange rsrc range_hi 10k

* offset-cancellation loop off, the replica fed by the bench
vdcoc dcsrc 0 0
rdcoc dcsrc dcoc_en 10k

* pattern into the photodiode, replica at the pattern mean
xpattern 0 pd prbs7_link_50u
xpd pd in photodiode
iref 0 ref_in 25u

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn)
tran 1p 450n 0 5p
set wr_singlescale
set wr_vecnames
wrdata link.txt v(outp) v(outn)
.endc
.end
