clevo_limamp block bench

* input common mode of the post-amplifier
.param vcm=0.62

* peak differential input at the post-amplifier, inp - inn = +-amplitude
.param amplitude=1m

vsupply vdd 0 {vdd}
vblock vdd vdd_block 0

* bias tree
ibias vdd ibias 50u
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias

* input drive, 1010 at 1.25 Gb/s with 160 ps edges
vsrcp srcp 0 dc {vcm} ac 0.5 pulse({vcm - amplitude / 2} {vcm + amplitude / 2} 0.2n 160p 160p 640p 1.6n)
vsrcn srcn 0 dc {vcm} ac 0.5 180 pulse({vcm + amplitude / 2} {vcm - amplitude / 2} 0.2n 160p 160p 640p 1.6n)
rsrcp srcp inp 100
rsrcn srcn inn 100

* post-amplifier
xpost inp inn postp postn vbp vbt vdd 0 clevo_postamp

* zero in the operating point, swept for the offset
vnull postn limin 0

xdut postp limin limp limn vbn vdd_block 0 clevo_limamp

* output buffer
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
cbp outp 0 100f
cbn outn 0 100f

* second copy, driven directly at the ends of the input common-mode window for the gain and at vdd - 0.25 V for the swing
* +-10 mV is the +-1 mV input after 20 dB of post-amplifier
vwinp winp 0 dc {vdd - 0.35} ac 0.5 pulse({vdd - 0.255} {vdd - 0.245} 0.2n 160p 160p 640p 1.6n)
vwinn winn 0 dc {vdd - 0.35} ac 0.5 180 pulse({vdd - 0.245} {vdd - 0.255} 0.2n 160p 160p 640p 1.6n)
xwindow winp winn wlimp wlimn vbn vdd 0 clevo_limamp
xwinbuffer wlimp wlimn woutp woutn vbn vdd 0 clevo_buffer
cwp woutp 0 100f
cwn woutn 0 100f

.control
save postp postn limin limp limn outp outn winp winn wlimp wlimn woutp woutn vdd vblock#branch
save xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.d1p xdut.d1n xdut.d2p xdut.d2n xdut.d3p xdut.d3n xwindow.t1
save @m.xdut.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xt3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xwindow.xt1.msky130_fd_pr__nfet_01v8[vdsat]

* operating point
op
let supply_ma = 1000 * i(vblock)
let in_cm_v = (v(postp) + v(postn)) / 2
let out_cm_v = (v(limp) + v(limn)) / 2
let in_drop_v = v(vdd) - in_cm_v
let out_drop_v = v(vdd) - out_cm_v
let stage1_drop_v = v(vdd) - (v(xdut.d1p) + v(xdut.d1n)) / 2
let stage3_drop_v = v(vdd) - (v(xdut.d3p) + v(xdut.d3n)) / 2
let tail1 = v(xdut.t1) - @m.xdut.xt1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2 = v(xdut.t2) - @m.xdut.xt2.msky130_fd_pr__nfet_01v8[vdsat]
let tail3 = v(xdut.t3) - @m.xdut.xt3.msky130_fd_pr__nfet_01v8[vdsat]
let tail4 = v(xdut.t4) - @m.xdut.xt4.msky130_fd_pr__nfet_01v8[vdsat]
let tail_headroom_mv = 1000 * min(min(tail1, tail2), min(tail3, tail4))
let pair1 = min(v(xdut.d1n), v(xdut.d1p)) - v(xdut.t1) - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair2 = min(v(xdut.d2n), v(xdut.d2p)) - v(xdut.t2) - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair3 = min(v(xdut.d3n), v(xdut.d3p)) - v(xdut.t3) - @m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair4 = min(v(limp), v(limn)) - v(xdut.t4) - @m.xdut.xm4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_headroom_mv = 1000 * min(min(pair1, pair2), min(pair3, pair4))
let window_tail = v(xwindow.t1) - @m.xwindow.xt1.msky130_fd_pr__nfet_01v8[vdsat]
let window_low_tail_headroom_mv = 1000 * window_tail
echo "supply_ma = $&supply_ma"
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "in_drop_v = $&in_drop_v"
echo "out_drop_v = $&out_drop_v"
echo "stage1_drop_v = $&stage1_drop_v"
echo "stage3_drop_v = $&stage3_drop_v"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "window_low_tail_headroom_mv = $&window_low_tail_headroom_mv"
let level = v(vdd) - 0.15
set window_high_text = "$&level"

* gain and bandwidth, input common mode from the post-amplifier and at vdd - 0.35 V
ac dec 40 1meg 100g
let gain = (v(limp) - v(limn)) / (v(postp) - v(postn))
let window_gain = (v(wlimp) - v(wlimn)) / (v(winp) - v(winn))
let gmag = mag(gain)
let wmag = mag(window_gain)
let g0 = gmag[0]
let w0 = wmag[0]
let gain_db = 20 * log10(g0)
let window_low_gain_db = 20 * log10(w0)
let gain_phase_deg = 180 / pi * ph(gain[0])
let peaking_db = 20 * log10(vecmax(gmag) / g0)
let n = length(gmag)
let limit = g0 / sqrt(2)
let k = 1
let bw_mhz = -1
while k < n
  if gmag[k] < limit
    let bw_mhz = 10^(log10(real(frequency[k-1])) + log10(real(frequency[k]) / real(frequency[k-1])) * (gmag[k-1] - limit) / (gmag[k-1] - gmag[k])) / 1e6
    break
  end
  let k = k + 1
end
let limit = w0 / sqrt(2)
let k = 1
let window_low_bw_mhz = -1
while k < n
  if wmag[k] < limit
    let window_low_bw_mhz = 10^(log10(real(frequency[k-1])) + log10(real(frequency[k]) / real(frequency[k-1])) * (wmag[k-1] - limit) / (wmag[k-1] - wmag[k])) / 1e6
    break
  end
  let k = k + 1
end

let in_mag = mag(v(postp) - v(postn))
let stage1_db = 20 * log10(mag(v(xdut.d1p) - v(xdut.d1n))[0] / in_mag[0])
let stage2_db = 20 * log10(mag(v(xdut.d2p) - v(xdut.d2n))[0] / mag(v(xdut.d1p) - v(xdut.d1n))[0])
let stage3_db = 20 * log10(mag(v(xdut.d3p) - v(xdut.d3n))[0] / mag(v(xdut.d2p) - v(xdut.d2n))[0])
let stage4_db = 20 * log10(g0 * in_mag[0] / mag(v(xdut.d3p) - v(xdut.d3n))[0])

echo "gain_db = $&gain_db"
echo "stage1_db = $&stage1_db"
echo "stage2_db = $&stage2_db"
echo "stage3_db = $&stage3_db"
echo "stage4_db = $&stage4_db"
echo "gain_phase_deg = $&gain_phase_deg"
echo "peaking_db = $&peaking_db"
echo "bw_mhz = $&bw_mhz"
echo "window_low_gain_db = $&window_low_gain_db"
echo "window_low_bw_mhz = $&window_low_bw_mhz"

* top of the input common-mode window, vdd - 0.15 V
alter vwinp dc = $window_high_text
alter vwinn dc = $window_high_text
ac dec 40 1meg 100g
let wmag = mag((v(wlimp) - v(wlimn)) / (v(winp) - v(winn)))
let w0 = wmag[0]
let window_high_gain_db = 20 * log10(w0)
let n = length(wmag)
let limit = w0 / sqrt(2)
let k = 1
let window_high_bw_mhz = -1
while k < n
  if wmag[k] < limit
    let window_high_bw_mhz = 10^(log10(real(frequency[k-1])) + log10(real(frequency[k]) / real(frequency[k-1])) * (wmag[k-1] - limit) / (wmag[k-1] - wmag[k])) / 1e6
    break
  end
  let k = k + 1
end
echo "window_high_gain_db = $&window_high_gain_db"
echo "window_high_bw_mhz = $&window_high_bw_mhz"

* offset referred to the block input, the input that nulls its output
* found by bisection of vnull, since a dc sweep through the limiting stages needs gmin stepping at every point;
* a stage without current leaves no null, and the search then ends at a limited output and gives no offset
set low = -0.4
set high = 0.4
repeat 20
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vnull dc = $middle
  op
  let null_out = v(limp) - v(limn)
  if null_out > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let null_out_mv = 1000 * (v(limp) - v(limn))
let offset_mv = -1000 * (v(postp) - v(limin))
if abs(null_out_mv) < 50
  echo "offset_mv = $&offset_mv"
else
  echo "no null within +-0.4 V"
end
alter vnull dc = 0

* limited swing, last four cycles of 1010 at +-1 mV
tran 5p 12.8n
let swing = v(outp) - v(outn)
let block_swing = v(limp) - v(limn)
meas tran small_top max swing from=6.4n to=12.8n
meas tran small_bottom min swing from=6.4n to=12.8n
meas tran small_block_top max block_swing from=6.4n to=12.8n
meas tran small_block_bottom min block_swing from=6.4n to=12.8n
let swing_small_mvpp = 1000 * (small_top - small_bottom)
let block_swing_small_mvpp = 1000 * (small_block_top - small_block_bottom)
let direct_swing = v(woutp) - v(woutn)
meas tran direct_top max direct_swing from=6.4n to=12.8n
meas tran direct_bottom min direct_swing from=6.4n to=12.8n
let swing_10mv_mvpp = 1000 * (direct_top - direct_bottom)
echo "swing_small_mvpp = $&swing_small_mvpp"
echo "block_swing_small_mvpp = $&block_swing_small_mvpp"
echo "swing_10mv_mvpp = $&swing_10mv_mvpp"

* same at +-300 mV
alterparam amplitude = 0.3
reset
tran 5p 12.8n
let swing = v(outp) - v(outn)
let block_swing = v(limp) - v(limn)
meas tran large_top max swing from=6.4n to=12.8n
meas tran large_bottom min swing from=6.4n to=12.8n
meas tran large_block_top max block_swing from=6.4n to=12.8n
meas tran large_block_bottom min block_swing from=6.4n to=12.8n
let swing_large_mvpp = 1000 * (large_top - large_bottom)
let block_swing_large_mvpp = 1000 * (large_block_top - large_block_bottom)
echo "swing_large_mvpp = $&swing_large_mvpp"
echo "block_swing_large_mvpp = $&block_swing_large_mvpp"

* settled levels at the ends of the last low and high bits, without the edges' overshoot
meas tran settled_low find swing at=11.35n
meas tran settled_high find swing at=12.15n
let settled_large_mvpp = 1000 * (settled_high - settled_low)
echo "settled_large_mvpp = $&settled_large_mvpp"
.endc

.end
