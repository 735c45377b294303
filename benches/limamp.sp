clevo_limamp block bench
.include benches/gain_control.inc

* range and the levels of the tia outputs, found from the front end below before each case
.param hi=1
.param sig_a=0.65 sig_b=0.65 ref_level=0.65

vsupply vdd 0 {vdd}
vblock vdd vdd_block 0

* bias tree
ibias vdd ibias 50u
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias

* front end for the levels only, with its own bias tree
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ilevel vdd lbias 50u
xlbias lbias lvbn lvbp lvbt lvbleed lvcas vdd 0 clevo_bias
ilight 0 lin dc 0
ireplica 0 lref dc 0
xlevels lin lin lref lref ltia lrefout range_hi lvbleed lvcas lgc vdd 0 clevo_front

* gain control of the level copy, frozen at its value for the 1 ma mean in the 2 mapp level
vlgc lgc 0 0

* signal side as tia_out, 1010 at 1.25 gb/s with 160 ps edges
* 55 ohm is the tia's output impedance below 100 mhz at tt. Its rise near 1 ghz is left out, because a series inductor
* against the post-amplifier's input capacitance rings far more than the tia does.
vsig sigsrc 0 dc {sig_a} ac 1 pulse({sig_a} {sig_b} 0.2n 160p 160p 640p 1.6n)
rsig sigsrc sig 55

* reference side through a copy of the replica filter
vref refsrc 0 dc {ref_level}
rref refsrc refraw 55
xrfilt refraw ref 0 sky130_fd_pr__res_high_po w=1 l=14
xcfilt ref 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* post-amplifier, reference on inp as in the channel
xpost ref sig postp postn vbp vbt vdd 0 clevo_postamp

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
set wr_singlescale
set wr_vecnames
save postp postn limin limp limn outp outn winp winn wlimp wlimn woutp woutn vdd vblock#branch ltia
save xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.d1p xdut.d1n xdut.d2p xdut.d2n xdut.d3p xdut.d3n xwindow.t1
save @m.xdut.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xt3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xwindow.xt1.msky130_fd_pr__nfet_01v8[vdsat]

* tia output levels in both ranges at zero light, 10 uA, 20 uA and 2 mA
* 20 uapp swings from zero to 20 ua against the replica at the 10 ua mean
* 2 mapp swings from zero to 2 ma against the midpoint of its levels, the offset loop's null for a waveform without fold-back
foreach range 1 0
  alterparam hi = $range
  reset
  alter ilight dc = 0
  op
  let zero = v(ltia)
  set zero_$range = "$&zero"
  set zero_text = "$&zero"
  alter ilight dc = 10u
  op
  let level = v(ltia)
  set mean_$range = "$&level"
  alter ilight dc = 20u
  op
  let level = v(ltia)
  set small_$range = "$&level"
  let supply = v(vdd)
  set supply_text = "$&supply"
  alter vgenvdd dc = $supply_text
  alter igenbias dc = 50u
  alter igen dc = 1m
  op
  let control = v(gengc)
  set control_text = "$&control"
  alter vgenvdd dc = 0
  alter igenbias dc = 0
  alter igen dc = 0
  alter vlgc dc = $control_text
  alter ilight dc = 2m
  op
  let level = v(ltia)
  set large_$range = "$&level"
  let level = ($zero_text + v(ltia)) / 2
  set middle_$range = "$&level"
end
echo "tia_zero_high_v = $zero_1"
echo "tia_20u_high_v = $small_1"
echo "tia_2m_high_v = $large_1"
echo "tia_zero_low_v = $zero_0"
echo "tia_20u_low_v = $small_0"
echo "tia_2m_low_v = $large_0"

* both sides at the 10 ua mean of the high range for the operating point, gain and offset
alterparam hi = 1
alterparam sig_a = $mean_1
alterparam sig_b = $mean_1
alterparam ref_level = $mean_1
reset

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

* limited swing at 20 uapp and 2 mapp in both ranges
* the settled level is the mean over the last 20% of each bit, bits 7 to 14 of 1010, after the output's own delay
* a bit ends where the next input edge starts, half an edge (80 ps) before the output's crossing
* case 1 is the low range at 20 uapp (swing_small), 2 the high range at 20 uapp, 3 the high range at 2 mapp (swing_large), 4 the low range at 2 mapp
foreach case 1 2 3 4
  if $case = 1
    alterparam hi = 0
    alterparam sig_a = $zero_0
    alterparam sig_b = $small_0
    alterparam ref_level = $mean_0
    set label = swing_small
  end
  if $case = 2
    alterparam hi = 1
    alterparam sig_a = $zero_1
    alterparam sig_b = $small_1
    alterparam ref_level = $mean_1
    set label = swing_small_high
  end
  if $case = 3
    alterparam hi = 1
    alterparam sig_a = $zero_1
    alterparam sig_b = $large_1
    alterparam ref_level = $middle_1
    set label = swing_large
  end
  if $case = 4
    alterparam hi = 0
    alterparam sig_a = $zero_0
    alterparam sig_b = $large_0
    alterparam ref_level = $middle_0
    set label = swing_large_low
  end
  reset
  tran 5p 12.8n
  let swing = v(outp) - v(outn)
  let block_swing = v(limp) - v(limn)
  wrdata limamp_{$label}.txt swing block_swing
  meas tran top max swing from=6.4n to=12.8n
  meas tran bottom min swing from=6.4n to=12.8n
  let middle = (top + bottom) / 2

  * delay from the input edge at 6.68 ns to the output's crossing of its middle
  let n = length(time)
  let k = 1
  let delay = -1
  while k < n
    if time[k] > 6.68e-9
      if (swing[k] - middle) * (swing[k-1] - middle) <= 0
        let delay = time[k] - 6.68e-9
        break
      end
    end
    let k = k + 1
  end
  if delay < 0
    echo "no output transition in the {$label} case"
  else
    let even = 0
    let odd = 0
    let block_even = 0
    let block_odd = 0
    let bit = 7
    while bit < 15
      let bit_end = 0.2e-9 + 0.8e-9 * (bit + 1) + delay
      let window_start = bit_end - 0.16e-9
      set from_text = "$&window_start"
      set to_text = "$&bit_end"
      meas tran settled avg swing from=$from_text to=$to_text
      meas tran block_settled avg block_swing from=$from_text to=$to_text
      if bit % 2 = 0
        let even = even + settled / 4
        let block_even = block_even + block_settled / 4
      else
        let odd = odd + settled / 4
        let block_odd = block_odd + block_settled / 4
      end
      let bit = bit + 1
    end
    let settled_mvpp = 1000 * abs(even - odd)
    let block_settled_mvpp = 1000 * abs(block_even - block_odd)
    let overshoot_pct = 100 * (1000 * (top - bottom) / settled_mvpp - 1)
    let delay_ps = 1e12 * delay
    echo "{$label}_mvpp = $&settled_mvpp"
    echo "{$label}_overshoot_pct = $&overshoot_pct"
    echo "block_{$label}_mvpp = $&block_settled_mvpp"
    echo "{$label}_delay_ps = $&delay_ps"
  end
  if $case = 1
    let direct_swing = v(woutp) - v(woutn)
    meas tran direct_top max direct_swing from=6.4n to=12.8n
    meas tran direct_bottom min direct_swing from=6.4n to=12.8n
    let swing_10mv_mvpp = 1000 * (direct_top - direct_bottom)
    echo "swing_10mv_mvpp = $&swing_10mv_mvpp"
  end
end
.endc

.end
