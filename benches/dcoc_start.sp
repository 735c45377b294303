dcoc_start: first microsecond of the loop from an off-balance integrator
.include benches/photodiode.inc
.param vstart=0.5

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k
ven esrc 0 {vdd}
ren esrc dcoc_en 10k

* zero light, high range, the largest loop gain
ipd 0 pd 0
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

.ic v(xdcoc.vint)={vstart}

.control
set num_threads=1
save outp outn i(vinject) xdcoc.vint

* the balanced state
op
let null_ua = i(vinject)*1e6
let vint_null = v(xdcoc.vint)
set null = "$&null_ua"

* integrator 0.1 v above balance, which floods the replica and limits the output
let vstart = vint_null + 0.1
set vstart = "$&vstart"
alterparam vstart = $vstart
reset
tran 1n 1u
let inject_ua = i(vinject)*1e6
let out_v = v(outp) - v(outn)
let start_ua = inject_ua[0]
let end_ua = inject_ua[length(inject_ua)-1]
let start_out_mv = out_v[0]*1e3
let null_ua = $null
let start_error_ua = null_ua - start_ua

* movement toward the null in 1 us, negative if the loop moves away
let movement_ua = (end_ua - start_ua)*start_error_ua/abs(start_error_ua)
echo "null_ua = $&null_ua"
echo "start_ua = $&start_ua"
echo "start_out_mv = $&start_out_mv"
echo "movement_ua = $&movement_ua"
let vint_move_mv = (v(xdcoc.vint)[length(inject_ua)-1] - v(xdcoc.vint)[0])*1e3
echo "vint_move_mv = $&vint_move_mv"
.endc
.end
