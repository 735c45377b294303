dcoc_start: first microsecond of the loop after dcoc_en rises from reset with 25 ua of dc light
.include benches/photodiode.inc
.param enstart=0

* supply, reference, pins through 10 kohm; dcoc_en rises at 10 ns unless enstart holds it high
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k
ven esrc 0 pwl(0 {enstart*vdd} 10n {enstart*vdd} 11n {vdd})
ren esrc dcoc_en 10k

* 25 ua mean, high range; reset leaves the replica unfed, so the output is limited
ipd 0 pd 25u
xpd pd in photodiode

xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn inject dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
vinject inject ref_in 0
cloadp outp 0 100f
cloadn outn 0 100f

* trapezoidal integration leaves a ringing of several tenths of a microampere on the pin current after the enable
.options method=gear

.control
set num_threads=1
save outp outn i(vinject) xdcoc.vint

* the balanced state, enabled throughout
alterparam enstart=1
reset
op
let null_ua = i(vinject)*1e6
set null = "$&null_ua"

* from reset; the operating point is taken with dcoc_en low
alterparam enstart=0
reset
tran 1n 1.01u
let inject_ua = i(vinject)*1e6
let out_v = v(outp) - v(outn)
let last = length(inject_ua) - 1
let start_ua = inject_ua[0]
let end_ua = inject_ua[last]
let start_out_mv = out_v[0]*1e3
let vint_start = v(xdcoc.vint)[0]
let vint_move_mv = (v(xdcoc.vint)[last] - vint_start)*1e3
let null_ua = $null
let start_error_ua = null_ua - start_ua

* movement toward the null in the first 1 us after the enable, negative if the loop moves away
let movement_ua = (end_ua - start_ua)*start_error_ua/abs(start_error_ua)
echo "null_ua = $&null_ua"
echo "start_ua = $&start_ua"
echo "end_ua = $&end_ua"
echo "start_out_mv = $&start_out_mv"
echo "vint_start = $&vint_start"
echo "vint_move_mv = $&vint_move_mv"
echo "movement_ua = $&movement_ua"
.endc
.end
