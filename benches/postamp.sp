clevo_postamp block bench

* input common mode, 0.55 and 0.75 V through --at vcm=0.55,0.75
.param vcm=0.62

vsupply vdd 0 {vdd}
vblock vdd vdd_block 0

* bias tree
ibias vdd ibias 50u
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias

* input drive
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rsrcp srcp inp 100
rsrcn srcn inn 100

xdut inp inn outp outn vbp vbt vdd_block 0 clevo_postamp

* limiting amplifier and output buffer
xlimamp outp outn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn bufp bufn vbn vdd 0 clevo_buffer
cbp bufp 0 100f
cbn bufn 0 100f

.control
* operating point
save inp inn srcp outp outn bufp bufn vdd_block xdut.shiftp xdut.shiftn xdut.t1 xdut.t2 xdut.s1a xdut.s1b vblock#branch
save @m.xdut.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollowp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xfollown.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm1t.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xbuffer.xsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuffer.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
op

* headroom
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
let stage1_cm_v = (v(xdut.s1a) + v(xdut.s1b)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
let out_drop_v = v(vdd_block) - out_cm_v
let stage1_drop_v = v(vdd_block) - stage1_cm_v
let supply_ma = 1000 * i(vblock)
let out_diff_mv = 1000 * (v(outp) - v(outn))
echo "source_headroom_mv = $&source_headroom_mv"
echo "follower_headroom_mv = $&follower_headroom_mv"
echo "tail1_headroom_mv = $&tail1_headroom_mv"
echo "tail2_headroom_mv = $&tail2_headroom_mv"
echo "pair1_headroom_mv = $&pair1_headroom_mv"
echo "pair2_headroom_mv = $&pair2_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "shift_v = $&shift_v"
echo "stage1_cm_v = $&stage1_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "stage1_drop_v = $&stage1_drop_v"
echo "out_drop_v = $&out_drop_v"
echo "supply_ma = $&supply_ma"
set out_diff = $&out_diff_mv

* gain and bandwidth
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

* input capacitance at 100 MHz
let kin = 80
let yin = (v(srcp)[kin] - v(inp)[kin]) / 100 / v(inp)[kin]
let cin_ff = imag(yin) / (2 * pi * real(frequency[kin])) * 1e15
let offset_mv = $out_diff / g0

echo "gain_db = $&gain_db"
echo "gain_phase_deg = $&gain_phase_deg"
if bw_mhz > 0
  echo "bw_mhz = $&bw_mhz"
else
  echo "no -3 dB point below 100 GHz"
end
echo "peak_db = $&peak_db"
echo "mid_db = $&mid_db"
echo "cin_ff = $&cin_ff"
echo "offset_mv = $&offset_mv"
.endc

.end
