dcoc_offset: residual offset at outp - outn with the loop closed
.include benches/photodiode.inc
.param hi=1 ilight=0

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ven esrc 0 {vdd}
ren esrc dcoc_en 10k

* photodiode, ref_in fed only by the loop
ipd 0 pd {ilight}
xpd pd in photodiode

xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn ref_in dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

* zero light and the 25 ua mean, both ranges
* each figure is kept as a variable, since every op starts a new plot
op
let residual = abs(v(outp) - v(outn))*1e3
set high_dark = "$&residual"
alterparam ilight=25u
reset
op
let residual = abs(v(outp) - v(outn))*1e3
set high_mean = "$&residual"
alterparam hi=0
reset
op
let residual = abs(v(outp) - v(outn))*1e3
set low_mean = "$&residual"
alterparam ilight=0
reset
op
let residual = abs(v(outp) - v(outn))*1e3
set low_dark = "$&residual"

let high_dark_mv = $high_dark
let high_mean_mv = $high_mean
let low_dark_mv = $low_dark
let low_mean_mv = $low_mean
let offset_mv = max(max(high_dark_mv, high_mean_mv), max(low_dark_mv, low_mean_mv))
echo "high_dark_mv = $&high_dark_mv"
echo "high_mean_mv = $&high_mean_mv"
echo "low_dark_mv = $&low_dark_mv"
echo "low_mean_mv = $&low_mean_mv"
echo "offset_mv = $&offset_mv"

* duty-cycle shift of prbs7: the loop nulls the mean of a +-vl waveform, so an offset vos moves the share of ones by vos/vpp,
* spread over the 32 runs of ones in 127 bits, each run widens by (vos/vpp)*127/32 ui; vpp is 400 mv, the least limited swing
let duty_shift_ui = offset_mv/400*127/32
echo "duty_shift_ui = $&duty_shift_ui"
.endc
.end
