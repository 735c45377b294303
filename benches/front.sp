front: transimpedance and bandwidth of the front end alone, both ranges
.include ip/clevo_bias.spice
.include ip/clevo_postamp.spice
.include ip/clevo_limamp.spice
.include ip/clevo_buffer.spice
.include benches/photodiode.inc
.param hi=1

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* photodiode at the mean of a 50 uapp pattern
ipd 0 pd dc 25u ac 1
xpd pd in photodiode
iref 0 ref_in 25u

* front end with its loops closed at the bench
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas 0 vdd 0 clevo_front

* schematic bias and channel load
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(tia_out) v(ref_out)

* high range
ac dec 40 1e6 1e10
let zt = db(v(tia_out) - v(ref_out))
let zt_high_dbohm = zt[0]
let peak_high_db = vecmax(zt) - zt[0]
meas ac f3_high when zt=zt_high_dbohm-3 fall=1
let bw_high_mhz = f3_high/1e6
echo "zt_high_dbohm = $&zt_high_dbohm"
echo "bw_high_mhz = $&bw_high_mhz"
echo "peak_high_db = $&peak_high_db"

* low range
alterparam hi=0
reset
ac dec 40 1e6 1e10
let zt = db(v(tia_out) - v(ref_out))
let zt_low_dbohm = zt[0]
let peak_low_db = vecmax(zt) - zt[0]
meas ac f3_low when zt=zt_low_dbohm-3 fall=1
let bw_low_mhz = f3_low/1e6
echo "zt_low_dbohm = $&zt_low_dbohm"
echo "bw_low_mhz = $&bw_low_mhz"
echo "peak_low_db = $&peak_low_db"
.endc
.end
