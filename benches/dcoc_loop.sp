dcoc_loop: loop gain of the offset-cancellation loop, phase margin and sign
.include benches/photodiode.inc
.param hi=1 vi=1 ii=0

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ven esrc 0 {vdd}
ren esrc dcoc_en 10k

* zero light, where the loop gain is largest
ipd 0 pd 0
xpd pd in photodiode

xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn inject dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
cloadp outp 0 100f
cloadn outn 0 100f

* tian probe where the injection enters the replica
* the block reaches the channel through this pin alone, so its return ratio is the loop's, as at vint;
* a series source at vint itself would need an ideal element inside the block
vprobe ref_in inject dc 0 ac {vi}
iprobe 0 ref_in dc 0 ac {ii}

.control
set num_threads=1
save v(ref_in) i(vprobe)

* return ratio t = (i2 - v1)/(1 - i2 + v1): v1 the voltage at ref_in with the series source alone,
* i2 the probe current from ref_in toward the block with the shunt source alone; positive at dc for negative feedback
foreach h 1 0
  alterparam hi=$h
  alterparam vi=1
  alterparam ii=0
  reset
  ac dec 20 0.1 1e9
  let v1 = v(ref_in)
  set vplot = $curplot
  alterparam vi=0
  alterparam ii=1
  reset
  ac dec 20 0.1 1e9
  let i2 = i(vprobe)
  let v1b = {$vplot}.v1
  let ret = (i2 - v1b)/(1 - i2 + v1b)
  let ret_db = db(ret)
  let ret_deg = cph(ret)*180/pi
  let sign_dc = real(ret[0])/abs(real(ret[0]))

  * a loop whose gain never crosses unity has no margin; the measures run only where a crossing exists
  let margin = -180
  let fc_khz = 0
  let db_max = vecmax(ret_db)
  let db_min = vecmin(ret_db)
  if db_max > 0
    if db_min < 0
      meas ac fc when ret_db=0 fall=1
      meas ac phase_fc find ret_deg at=fc
      let margin = phase_fc + 180
      if margin > 180
        let margin = margin - 360
      end
      let fc_khz = fc/1e3
    end
  end
  let gain_dc = mag(ret[0])
  set margin_$h = "$&margin"
  set sign_$h = "$&sign_dc"
  set fc_$h = "$&fc_khz"
  set gain_$h = "$&gain_dc"
end

let pm_high_deg = $margin_1
let pm_low_deg = $margin_0
let pm_deg = min(pm_high_deg, pm_low_deg)
let sign_high = $sign_1
let sign_low = $sign_0
let loop_sign = min(sign_high, sign_low)
let fc_high_khz = $fc_1
let fc_low_khz = $fc_0
let dc_gain_high = $gain_1
let dc_gain_low = $gain_0
echo "fc_high_khz = $&fc_high_khz"
echo "fc_low_khz = $&fc_low_khz"
echo "dc_gain_high = $&dc_gain_high"
echo "dc_gain_low = $&dc_gain_low"
echo "sign_high = $&sign_high"
echo "sign_low = $&sign_low"
echo "pm_high_deg = $&pm_high_deg"
echo "pm_low_deg = $&pm_low_deg"

* a positive-feedback loop has no margin whatever its phase
if loop_sign < 0
  let pm_deg = -180
end
echo "loop_sign = $&loop_sign"
echo "pm_deg = $&pm_deg"
.endc
.end
