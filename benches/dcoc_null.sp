dcoc_null: net injected current against vint, and the net current at the reset level
.param hi=1 en=1 vforce=0.7 rforce=1

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ven esrc 0 {en*vdd}
ren esrc dcoc_en 10k

* zero light; ref_in sits on the replica tia as in the channel
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xdcoc sense sense inject dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
vinject inject ref_in 0

* balanced sense inputs at the buffer's output level
vsense sense 0 0.78

* vint forced through rforce; 1e15 ohm leaves it to the block
vhold force 0 {vforce}
rforce force xdcoc.vint {rforce}

.control
set num_threads=1
save i(vinject) xdcoc.vint ref_in

foreach h 1 0
  alterparam hi=$h

  * reset level, enable low, vint free
  alterparam en=0
  alterparam rforce=1e15
  reset
  op
  let vreset = v(xdcoc.vint)
  let idle_ua = i(vinject)*1e6
  set vreset_$h = "$&vreset"
  set idle_$h = "$&idle_ua"

  * net current at the reset level with the enable high
  alterparam en=1
  alterparam rforce=1
  alterparam vforce=$&vreset
  reset
  op
  let start_ua = i(vinject)*1e6
  let ref_start = v(ref_in)
  set start_$h = "$&start_ua"
  set ref_$h = "$&ref_start"

  * sweep; the null is measured only where the current changes sign
  dc vhold 0.3 1.1 0.005
  let net_ua = i(vinject)*1e6
  let vnull = -1
  if vecmax(net_ua) > 0
    if vecmin(net_ua) < 0
      meas dc vcross when net_ua=0 rise=1
      let vnull = vcross
    end
  end
  set null_$h = "$&vnull"
  wrdata dcoc_null_{$h}.txt net_ua
end

let vreset_high = $vreset_1
let vreset_low = $vreset_0
let vnull_high = $null_1
let vnull_low = $null_0
let start_high_ua = $start_1
let start_low_ua = $start_0
let idle_high_ua = $idle_1
let idle_low_ua = $idle_0
let ref_high = $ref_1
let ref_low = $ref_0
let reset_error_ua = max(abs(start_high_ua), abs(start_low_ua))

* a sweep with no null fails the row
if min(vnull_high, vnull_low) < 0
  let reset_error_ua = 1e3
end
echo "vreset_high = $&vreset_high"
echo "vreset_low = $&vreset_low"
echo "vnull_high = $&vnull_high"
echo "vnull_low = $&vnull_low"
echo "ref_high = $&ref_high"
echo "ref_low = $&ref_low"
echo "idle_high_ua = $&idle_high_ua"
echo "idle_low_ua = $&idle_low_ua"
echo "start_high_ua = $&start_high_ua"
echo "start_low_ua = $&start_low_ua"
echo "reset_error_ua = $&reset_error_ua"
.endc
.end
