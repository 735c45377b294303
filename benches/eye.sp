eye: low range, 1.25 gb/s prbs7, 50 uapp
.include ip/clevo.spice
.include benches/photodiode.inc
.include benches/patterns/prbs7_1g25_50u.spice

* supply, reference, range pin low
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 0
rrange rsrc range_hi 10k

* offset-cancellation loop off, the replica fed by the bench
vdcoc dcsrc 0 0
rdcoc dcsrc dcoc_en 10k

* pattern into the photodiode, replica at the pattern mean
xpattern 0 pd prbs7_1g25_50u
xpd pd in photodiode
iref 0 ref_in 25u

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn)
op
tran 1p 122n 0 6p
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(outp) v(outn)
.endc
.end
