clevo_buffer block testbench

* input level, replaced by the limiting amplifier's output common mode before the first figure
.param in_cm = {vdd - 0.3}

vsupply vdd 0 {vdd}

* bias tree
ibias vdd ibias 50u
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias

* post-amplifier output, 1 kohm per side
* inp carries a 0.4 V step for the slew figures, inn stays at the common mode
vinp srcp 0 dc {in_cm} ac 0.5 pulse({in_cm + 0.2} {in_cm - 0.2} 1n 10p 10p 2n 4n)
vinn srcn 0 dc {in_cm} ac 0.5 180
rsourcep srcp inp 1k
rsourcen srcn inn 1k

xdut inp inn outp outn vbn vdd 0 clevo_buffer

* limiting amplifier for its output level only, on its own supply so that supply_ma stays the buffer's and the bias tree's
* its inputs sit at the post-amplifier's output level
vlimsupply vlim 0 {vdd}
vlimin limin 0 {vdd - 0.25}
xlevel limin limin levelp leveln vbn vlim 0 clevo_limamp

* cdr input
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(inp) v(outp) v(outn) v(srcp) v(vdd) i(vsupply) i(vinp) v(levelp) v(leveln)

* input level from the limiting amplifier's operating point
op
let level = (v(levelp) + v(leveln)) / 2
set level_text = "$&level"
let limamp_drop_v = v(vdd) - level
print limamp_drop_v
alterparam in_cm = $level_text
reset

* input levels
* vectors die with their plot, so the levels are kept as text variables for alter
op
let in_cm_v = v(srcp)
let level = in_cm_v
set cm_text = "$&level"
let level = in_cm_v - 0.1
set low_text = "$&level"
let level = in_cm_v + 0.1
set high_text = "$&level"
let level = in_cm_v - 0.15
set shift_text = "$&level"
let level = in_cm_v - 0.25
set shift_low_text = "$&level"
let level = in_cm_v - 0.05
set shift_high_text = "$&level"

* operating point
let out_cm_v = (v(outp) + v(outn)) / 2
let level_shift_v = in_cm_v - out_cm_v
let supply_ma = -i(vsupply) * 1e3
let sink_headroom_mv = (v(outp) - @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let out_offset_mv = (v(outp) - v(outn)) * 1e3
print in_cm_v out_cm_v level_shift_v supply_ma sink_headroom_mv out_offset_mv

* lowest input level
* one side sits at the bottom of a 0.4 V differential swing
alter vinp dc = $low_text
alter vinn dc = $high_text
op
let sink_headroom_low_mv = (v(outp) - @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print sink_headroom_low_mv

* small signal
alter vinp dc = $cm_text
alter vinn dc = $cm_text
ac dec 40 1meg 100g
let gain_vec = db(vm(outp, outn))
meas ac gain_db find gain_vec at=1meg
let bw_level = gain_db - 3
meas ac bw_hz when gain_vec=bw_level fall=1
let bw_mhz = bw_hz / 1e6
meas ac gain_max_db max gain_vec
let peaking_db = gain_max_db - gain_db
let cin_vec = imag(-i(vinp) / v(inp)) / (2 * pi * frequency)
meas ac cin_farad find cin_vec at=100meg
let cin_ff = cin_farad * 1e15
print gain_db bw_mhz peaking_db cin_ff

* slew on a 0.4 V input step
tran 2p 4n
meas tran out_high find v(outp) at=0.95n
meas tran out_low find v(outp) at=2.95n
let level_80 = out_low + 0.8 * (out_high - out_low)
let level_20 = out_low + 0.2 * (out_high - out_low)
meas tran fall_80 when v(outp)=$&level_80 fall=1
meas tran fall_20 when v(outp)=$&level_20 fall=1
meas tran rise_20 when v(outp)=$&level_20 rise=1
meas tran rise_80 when v(outp)=$&level_80 rise=1
let slew_fall_v_per_ns = 0.6 * (out_high - out_low) / (fall_20 - fall_80) / 1e9
let slew_rise_v_per_ns = 0.6 * (out_high - out_low) / (rise_80 - rise_20) / 1e9
print slew_fall_v_per_ns slew_rise_v_per_ns

* input common mode 0.15 V low
alter vinp dc = $shift_text
alter vinn dc = $shift_text
op
let out_cm_shift_v = (v(outp) + v(outn)) / 2
let sink_headroom_shift_mv = (v(outp) - @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print out_cm_shift_v sink_headroom_shift_mv
ac dec 40 1meg 100g
let gain_shift_vec = db(vm(outp, outn))
meas ac gain_shift_db find gain_shift_vec at=1meg
let bw_shift_level = gain_shift_db - 3
meas ac bw_shift_hz when gain_shift_vec=bw_shift_level fall=1
let bw_shift_mhz = bw_shift_hz / 1e6
print gain_shift_db bw_shift_mhz
alter vinp dc = $shift_low_text
alter vinn dc = $shift_high_text
op
let sink_headroom_shift_low_mv = (v(outp) - @m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print sink_headroom_shift_low_mv
.endc

.end
