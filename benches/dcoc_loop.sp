dcoc_loop: loop gain of the offset-cancellation loop in tracking and with the fast tail held on, phase margin and sign
.include benches/photodiode.inc
.param hi=1 vi=1 ii=0 level=0 ilarge=1.3m rfast=1e15

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ven esrc 0 {vdd}
ren esrc dcoc_en 10k

* dc light: zero, the 25 ua mean and the largest balance that the injection reaches (ilarge)
ipd 0 pd dc {level < 0.5 ? 0 : (level < 1.5 ? 25u : ilarge)}
xpd pd in photodiode

xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn inject dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
cloadp outp 0 100f
cloadn outn 0 100f

* fast tail held on by the bench through rfast; 1e15 ohm leaves the block in tracking
vfast fasthold 0 0
rfast fasthold xdcoc.fast_b {rfast}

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
let worst_track = 1e3
let worst_fast = 1e3
let sign_track = 1
let sign_fast = 1
foreach mode 0 1
  if $mode = 0
    alterparam rfast=1e15
  else
    alterparam rfast=1
  end
  foreach h 1 0
    foreach lv 0 1 2
      alterparam hi=$h
      alterparam level=$lv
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

      * a positive-feedback loop has no margin whatever its phase
      if sign_dc < 0
        let margin = -180
      end
      let gain_dc = mag(ret[0])
      echo "case mode=$mode high=$h light=$lv: margin_deg = $&margin fc_khz = $&fc_khz dc_gain = $&gain_dc sign = $&sign_dc"
      if $mode = 0
        let worst_track = min(worst_track, margin)
        let sign_track = min(sign_track, sign_dc)
      else
        let worst_fast = min(worst_fast, margin)
        let sign_fast = min(sign_fast, sign_dc)
      end
    end
  end
end

let pm_deg = worst_track
let pm_fast_deg = worst_fast
let loop_sign = sign_track
echo "loop_sign = $&loop_sign"
echo "fast_sign = $&sign_fast"
echo "pm_fast_deg = $&pm_fast_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
