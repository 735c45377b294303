dcop: tia ladder, currents, headroom, offset with the loop off and residual offset with the loop on
.include benches/photodiode.inc

* supply, reference, range pin high
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* offset-cancellation loop off, the replica fed by the bench
vdcoc dcsrc 0 0
rdcoc dcsrc dcoc_en 10k

* both inputs at the pattern mean
ipd 0 pd 25u
xpd pd in photodiode
iref 0 ref_in 25u

* leaf blocks, so that the gain node can be probed
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn ref_in dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
iprobe 0 tia_out dc 0 ac 1
cloadp outp 0 100f
cloadn outn 0 100f

* shadow devices of the signal tia
* an extracted front end renumbers its devices, so currents, vds, vdsat, gm and cgs are read from copies
* whose terminals follow the real nodes through unit vcvs and draw no current from the circuit
* under mismatch each copy draws a sample of its own, so only the node voltages follow the real devices
* their models and sizes are compared with ip/clevo_tia.spice by tests/test_dcop_shadows.py
eshadow_in shadow_in 0 in 0 1
eshadow_cas shadow_cas 0 xfront.xsignal.cas 0 1
eshadow_out shadow_out 0 tia_out 0 1
eshadow_vcas shadow_vcas 0 vcas 0 1
eshadow_src shadow_src 0 xfront.xsignal.src 0 1
eshadow_gate shadow_gate 0 xfront.xsignal.gate 0 1
eshadow_vbleed shadow_vbleed 0 vbleed 0 1
eshadow_vdd shadow_vdd 0 vdd 0 1
xshadow_gain shadow_cas shadow_in 0 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=34.8 as=38.3 pd=137 ps=151
xshadow_casc shadow_out shadow_vcas shadow_cas 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=55.3 ps=55.3
xshadow_load shadow_out shadow_gate shadow_src shadow_vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
xshadow_bleed shadow_out shadow_vbleed shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=28.6 ps=28.6

.control
op

* ladder of the signal tia
let in_v = v(in)
let cascode_source_v = v(xfront.xsignal.cas)
let cascode_gate_v = v(vcas)
let tia_out_v = v(tia_out)
let load_source_v = v(xfront.xsignal.src)
let load_gate_v = v(xfront.xsignal.gate)
echo "in_v = $&in_v"
echo "cascode_source_v = $&cascode_source_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "tia_out_v = $&tia_out_v"
echo "load_source_v = $&load_source_v"
echo "load_gate_v = $&load_gate_v"

* currents
let gain_ma = @m.xshadow_gain.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let load_ma = abs(@m.xshadow_load.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
let bleed_ma = abs(@m.xshadow_bleed.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
let supply_ma = -i(vdd)*1e3
echo "gain_ma = $&gain_ma"
echo "load_ma = $&load_ma"
echo "bleed_ma = $&bleed_ma"
echo "supply_ma = $&supply_ma"

* vds - vdsat
let gain_headroom_mv = (@m.xshadow_gain.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xshadow_gain.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let cascode_headroom_mv = (@m.xshadow_casc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xshadow_casc.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let load_headroom_mv = (abs(@m.xshadow_load.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xshadow_load.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let bleed_headroom_mv = (abs(@m.xshadow_bleed.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xshadow_bleed.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let tail1_headroom_mv = (@m.xpost.xm1t.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xm1t.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let tail2_headroom_mv = (@m.xpost.xm2t.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xm2t.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "gain_headroom_mv = $&gain_headroom_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"
echo "load_headroom_mv = $&load_headroom_mv"
echo "bleed_headroom_mv = $&bleed_headroom_mv"
echo "tail1_headroom_mv = $&tail1_headroom_mv"
echo "tail2_headroom_mv = $&tail2_headroom_mv"

* post-amplifier, the worse side of each pair of devices
let sourcep_mv = (abs(@m.xpost.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpost.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sourcen_mv = (abs(@m.xpost.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpost.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let followp_mv = (abs(@m.xpost.xfollowp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpost.xfollowp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let follown_mv = (abs(@m.xpost.xfollown.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpost.xfollown.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let pair1a_mv = (@m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let pair1b_mv = (@m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let pair2a_mv = (@m.xpost.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpost.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let pair2b_mv = (@m.xpost.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpost.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let source_headroom_mv = min(sourcep_mv, sourcen_mv)
let follower_headroom_mv = min(followp_mv, follown_mv)
let pair1_headroom_mv = min(pair1a_mv, pair1b_mv)
let pair2_headroom_mv = min(pair2a_mv, pair2b_mv)
echo "source_headroom_mv = $&source_headroom_mv"
echo "follower_headroom_mv = $&follower_headroom_mv"
echo "pair1_headroom_mv = $&pair1_headroom_mv"
echo "pair2_headroom_mv = $&pair2_headroom_mv"

* post-amplifier ladder and currents
let shift_v = v(xpost.shiftp)
let stage1_tail_v = v(xpost.t1)
let stage1_out_v = v(xpost.s1a)
let stage2_tail_v = v(xpost.t2)
let postamp_out_v = v(postp)
let follower_ua = abs(@m.xpost.xsourcep.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let stage1_ma = @m.xpost.xm1t.msky130_fd_pr__nfet_01v8[id]*1e3
let stage2_ma = @m.xpost.xm2t.msky130_fd_pr__nfet_01v8[id]*1e3
echo "shift_v = $&shift_v"
echo "stage1_tail_v = $&stage1_tail_v"
echo "stage1_out_v = $&stage1_out_v"
echo "stage2_tail_v = $&stage2_tail_v"
echo "postamp_out_v = $&postamp_out_v"
echo "follower_ua = $&follower_ua"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"

* load device, for the peaking factor
let load_gm_ms = @m.xshadow_load.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let load_cgs_ff = abs(@m.xshadow_load.msky130_fd_pr__pfet_01v8_lvt[cgs])*1e15
echo "load_gm_ms = $&load_gm_ms"
echo "load_cgs_ff = $&load_cgs_ff"

* tia pair offset, and the post-amplifier's gain from a 1 ua step of the signal input
let tia_offset_mv = (v(ref_out) - v(tia_out))*1e3
let tia_zero = v(ref_out) - v(tia_out)
alter ipd dc = 26u
op
echo "tia_offset_mv = $&op1.tia_offset_mv"
* gain node, for the peaking factor
ac lin 1 20e9 20e9
let gain_node_ff = 1/(2*pi*20e9*mag(v(tia_out)))*1e15
echo "gain_node_ff = $&gain_node_ff"

* post-amplifier gain at zero light against the 25 ua mean, each from a 1 ua step of the signal input
alter ipd dc = 0
alter iref dc = 0
op
let post_dark = v(postp) - v(postn)
let tia_dark = v(ref_out) - v(tia_out)
let tia_out_dark_v = v(tia_out)
alter ipd dc = 1u
op
let post_gain_mean = (op2.postp - op2.postn - op1.postp + op1.postn)/(op2.ref_out - op2.tia_out - op1.ref_out + op1.tia_out)
let post_gain_dark = (v(postp) - v(postn) - op3.post_dark)/(v(ref_out) - v(tia_out) - op3.tia_dark)
let postamp_gain_mean_db = db(post_gain_mean)
let postamp_gain_dark_db = db(post_gain_dark)
let postamp_gain_shift_db = abs(postamp_gain_dark_db - postamp_gain_mean_db)
echo "tia_out_dark_v = $&op3.tia_out_dark_v"
echo "postamp_gain_mean_db = $&postamp_gain_mean_db"
echo "postamp_gain_dark_db = $&postamp_gain_dark_db"
echo "postamp_gain_shift_db = $&postamp_gain_shift_db"

* residual offset with the loop closed and ref_in open, zero light and the 25 ua mean, both ranges
* the same sample as above, so each mismatch draw loads the kit once for both offsets
let enable_v = v(vdd)
alter vdcoc dc = $&enable_v
alter iref dc = 0
op
let residual = abs(v(outp) - v(outn))*1e3
set high_dark = "$&residual"
alter ipd dc = 25u
op
let residual = abs(v(outp) - v(outn))*1e3
set high_mean = "$&residual"
let tia_null = v(ref_out) - v(tia_out)
let null_out = (v(outp) - v(outn))*1e3
set tia_null = "$&tia_null"
set null_out = "$&null_out"
alter vrange dc = 0
op
let residual = abs(v(outp) - v(outn))*1e3
set low_mean = "$&residual"
alter ipd dc = 0
op
let residual = abs(v(outp) - v(outn))*1e3
set low_dark = "$&residual"

* channel offset referred to the tia output, loop off
* the tia difference at equal inputs less the difference where outp - outn is nulled; the loop finds that null
* at the 25 ua mean, where its own offset, divided by the channel's gain, moves the tia difference by microvolts
let offset_mv = (op1.tia_zero - $tia_null)*1e3
let null_out_mv = $null_out
echo "null_out_mv = $&null_out_mv"
if abs(null_out_mv) < 50
  echo "offset_mv = $&offset_mv"
else
  echo "the loop left outp - outn at $&null_out_mv mv, so the channel has no null at the 25 ua mean"
end

let residual_high_dark_mv = $high_dark
let residual_high_mean_mv = $high_mean
let residual_low_dark_mv = $low_dark
let residual_low_mean_mv = $low_mean
let residual_offset_mv = max(max(residual_high_dark_mv, residual_high_mean_mv), max(residual_low_dark_mv, residual_low_mean_mv))
echo "residual_high_dark_mv = $&residual_high_dark_mv"
echo "residual_high_mean_mv = $&residual_high_mean_mv"
echo "residual_low_dark_mv = $&residual_low_dark_mv"
echo "residual_low_mean_mv = $&residual_low_mean_mv"
echo "residual_offset_mv = $&residual_offset_mv"

* duty-cycle shift of prbs7: the loop nulls the mean of a +-vl waveform, so an offset vos moves the share of ones by vos/vpp,
* spread over the 32 runs of ones in 127 bits, each run widens by (vos/vpp)*127/32 ui; vpp is 400 mv, the least limited swing
let duty_shift_ui = residual_offset_mv/400*127/32
echo "duty_shift_ui = $&duty_shift_ui"
.endc
.end
