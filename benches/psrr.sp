psrr: supply ripple to outp - outn in both ranges
.include ip/clevo.spice
.include benches/photodiode.inc
.param hi=1

* supply with the ripple, reference, range pin
* the range pin is taken from the rippled supply, as a pin tied high on the board would be
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 50u
erange rsrc 0 vdd 0 {hi}
rrange rsrc range_hi 10k

* offset-cancellation loop off, the replica fed by the bench
vdcoc dcsrc 0 0
rdcoc dcsrc dcoc_en 10k

* both inputs at the mean of a 50 uapp pattern
ipd 0 pd 25u
xpd pd in photodiode
iref 0 ref_in 25u

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(vdd) v(outp) v(outn) v(xdut.tia_out) v(xdut.ref_out)
set wr_singlescale
set wr_vecnames

* high range
ac dec 40 1e6 1e9
let psrr = db(v(vdd)) - db(v(outp) - v(outn))
meas ac psrr_high_10m_db find psrr at=10e6
meas ac psrr_high_300m_db find psrr at=300e6
let psrr_high_worst_db = vecmin(psrr)
echo "psrr_high_worst_db = $&psrr_high_worst_db"
let tia = db(v(vdd)) - db(v(xdut.tia_out) - v(xdut.ref_out))
let tia_ripple = db(v(xdut.tia_out)) - db(v(vdd))
wrdata psrr_high.txt psrr tia tia_ripple

* low range
alterparam hi=0
reset
ac dec 40 1e6 1e9
let psrr = db(v(vdd)) - db(v(outp) - v(outn))
meas ac psrr_low_10m_db find psrr at=10e6
meas ac psrr_low_300m_db find psrr at=300e6
let psrr_low_worst_db = vecmin(psrr)
echo "psrr_low_worst_db = $&psrr_low_worst_db"
let tia = db(v(vdd)) - db(v(xdut.tia_out) - v(xdut.ref_out))
let tia_ripple = db(v(xdut.tia_out)) - db(v(vdd))
wrdata psrr_low.txt psrr tia tia_ripple
.endc
.end
