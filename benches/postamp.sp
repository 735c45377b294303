clevo_postamp block bench
.include benches/gain_control.inc

* range and the levels of the tia outputs, found from the front end below in each range
.param hi=1
.param sig_level=0.65 ref_level=0.65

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

* signal side as tia_out, 55 ohm being the tia's output impedance below 100 mhz at tt
vsig sigsrc 0 dc {sig_level} ac 1
rsig sigsrc inn 55

* reference side through a copy of the replica filter
vref refsrc 0 dc {ref_level}
rref refsrc refraw 55
xrfilt refraw inp 0 sky130_fd_pr__res_high_po w=1 l=14
xcfilt inp 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* reference on inp as in the channel
xdut inp inn outp outn vbp vbt vdd_block 0 clevo_postamp

* limiting amplifier and output buffer
xlimamp outp outn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn bufp bufn vbn vdd 0 clevo_buffer
cbp bufp 0 100f
cbn bufn 0 100f

.control
save inp inn outp outn bufp bufn vdd_block ltia xdut.shiftp xdut.shiftn xdut.t1 xdut.t2 xdut.s1a xdut.s1b vblock#branch vsig#branch
save @m.xdut.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollowp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xfollown.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm1t.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xbuffer.xsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuffer.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]

* each range in turn; the rows take the smaller gain and bandwidth of the two
set gain_text = 1000
set bw_text = 1e9
foreach range 1 0
  if $range = 1
    set name = high
  else
    set name = low
  end

  * tia output levels at zero light, 10 uA, 20 uA and 2 mA
  alterparam hi = $range
  reset
  op
  let level = v(ltia)
  set zero_text = "$&level"
  alter ilight dc = 10u
  op
  let level = v(ltia)
  set mean_text = "$&level"
  alter ilight dc = 20u
  op
  let level = v(ltia)
  set small_text = "$&level"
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
  set large_text = "$&level"
  let level = ($zero_text + v(ltia)) / 2
  set middle_text = "$&level"
  echo "{$name}_mean_v = $mean_text"

  * operating point, both sides at the 10 ua mean of a 20 uapp pattern
  alterparam sig_level = $mean_text
  alterparam ref_level = $mean_text
  reset
  op
  let sourcep = v(vdd_block) - v(xdut.shiftp) - abs(@m.xdut.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sourcen = v(vdd_block) - v(xdut.shiftn) - abs(@m.xdut.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let followp = v(xdut.shiftp) - abs(@m.xdut.xfollowp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let follown = v(xdut.shiftn) - abs(@m.xdut.xfollown.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail1 = v(xdut.t1) - @m.xdut.xm1t.msky130_fd_pr__nfet_01v8[vdsat]
  let tail2 = v(xdut.t2) - @m.xdut.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
  let pair1a = v(xdut.s1a) - v(xdut.t1) - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair1b = v(xdut.s1b) - v(xdut.t1) - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair2a = v(outp) - v(xdut.t2) - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair2b = v(outn) - v(xdut.t2) - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sinkp = v(bufp) - abs(@m.xbuffer.xsinkp.msky130_fd_pr__nfet_01v8[vdsat])
  let sinkn = v(bufn) - abs(@m.xbuffer.xsinkn.msky130_fd_pr__nfet_01v8[vdsat])
  let source_headroom_mv = 1000 * min(sourcep, sourcen)
  let follower_headroom_mv = 1000 * min(followp, follown)
  let tail1_headroom_mv = 1000 * tail1
  let tail2_headroom_mv = 1000 * tail2
  let pair1_headroom_mv = 1000 * min(pair1a, pair1b)
  let pair2_headroom_mv = 1000 * min(pair2a, pair2b)
  let sink_headroom_mv = 1000 * min(sinkp, sinkn)
  let shift_v = (v(xdut.shiftp) + v(xdut.shiftn)) / 2
  let stage1_drop_v = v(vdd_block) - (v(xdut.s1a) + v(xdut.s1b)) / 2
  let out_drop_v = v(vdd_block) - (v(outp) + v(outn)) / 2
  let supply_ma = 1000 * i(vblock)
  let out_diff_mv = 1000 * (v(outp) - v(outn))
  echo "{$name}_source_headroom_mv = $&source_headroom_mv"
  echo "{$name}_follower_headroom_mv = $&follower_headroom_mv"
  echo "{$name}_tail1_headroom_mv = $&tail1_headroom_mv"
  echo "{$name}_tail2_headroom_mv = $&tail2_headroom_mv"
  echo "{$name}_pair1_headroom_mv = $&pair1_headroom_mv"
  echo "{$name}_pair2_headroom_mv = $&pair2_headroom_mv"
  echo "{$name}_sink_headroom_mv = $&sink_headroom_mv"
  echo "{$name}_shift_v = $&shift_v"
  echo "{$name}_stage1_drop_v = $&stage1_drop_v"
  echo "{$name}_out_drop_v = $&out_drop_v"
  echo "{$name}_supply_ma = $&supply_ma"
  set out_diff = "$&out_diff_mv"

  * gain and bandwidth, the signal side driven
  ac dec 40 1meg 100g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gmag = mag(gain)
  let g0 = gmag[0]
  let gain_db = 20 * log10(g0)
  let gain_phase_deg = 180 / pi * ph(gain[0])
  let limit = g0 / sqrt(2)
  let n = length(gmag)
  let k = 1
  let bw_mhz = -1
  while k < n
    if gmag[k] < limit
      let f1 = log10(real(frequency[k-1]))
      let f2 = log10(real(frequency[k]))
      let m1 = gmag[k-1]
      let m2 = gmag[k]
      let bw_mhz = 10^(f1 + (f2 - f1) * (m1 - limit) / (m1 - m2)) / 1e6
      break
    end
    let k = k + 1
  end

  * peaking, and the step that a mismatched follower bypass leaves near 300 MHz
  let peak_db = 20 * log10(vecmax(gmag) / g0)
  let kmid = 100
  let mid_db = 20 * log10(gmag[kmid] / g0)

  * input capacitance of the signal side at 100 MHz
  let kin = 80
  let yin = -i(vsig)[kin] / v(inn)[kin]
  let cin_ff = imag(yin) / (2 * pi * real(frequency[kin])) * 1e15
  let offset_mv = $out_diff / g0

  echo "gain_{$name}_db = $&gain_db"
  echo "{$name}_gain_phase_deg = $&gain_phase_deg"
  echo "bw_{$name}_mhz = $&bw_mhz"
  echo "{$name}_peak_db = $&peak_db"
  echo "{$name}_mid_db = $&mid_db"
  echo "{$name}_cin_ff = $&cin_ff"
  echo "{$name}_offset_mv = $&offset_mv"
  if gain_db < $gain_text
    set gain_text = "$&gain_db"
  end
  if bw_mhz < $bw_text
    set bw_text = "$&bw_mhz"
  end

  * 20 uapp, the signal side at zero light and at 20 ua against the replica at the mean
  alterparam sig_level = $zero_text
  reset
  op
  let out_zero = v(outp) - v(outn)
  set out_text = "$&out_zero"
  alterparam sig_level = $small_text
  reset
  op
  let small_mvpp = 1000 * abs(v(outp) - v(outn) - $out_text)
  echo "{$name}_20u_mvpp = $&small_mvpp"

  * 2 mapp, the signal side at zero light and at 2 ma against the replica at the midpoint of those levels
  * the first tail's headroom is the smaller of the two, since a low tia output takes it
  alterparam sig_level = $zero_text
  alterparam ref_level = $middle_text
  reset
  op
  let out_zero = v(outp) - v(outn)
  set out_text = "$&out_zero"
  let tail = v(xdut.t1) - @m.xdut.xm1t.msky130_fd_pr__nfet_01v8[vdsat]
  set tail_text = "$&tail"
  alterparam sig_level = $large_text
  reset
  op
  let large_mvpp = 1000 * abs(v(outp) - v(outn) - $out_text)
  let tail = v(xdut.t1) - @m.xdut.xm1t.msky130_fd_pr__nfet_01v8[vdsat]
  let large_tail1_headroom_mv = 1000 * min(tail, $tail_text)
  echo "{$name}_2m_mvpp = $&large_mvpp"
  echo "{$name}_2m_tail1_headroom_mv = $&large_tail1_headroom_mv"
end

* rows, the smaller of the two ranges; a range without a -3 dB point below 100 GHz leaves -1, which fails
echo "gain_db = $gain_text"
echo "bw_mhz = $bw_text"
.endc

.end
