model: transistor runs that the behavioural model is fitted to
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/clevo.spice
.include $ROOT/benches/photodiode.inc
.param hi=1 dcoc=0 ramp=4u

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* offset-cancellation loop, off for the forward path with the replica fed by the bench
vdcoc dcsrc 0 {dcoc*vdd}
rdcoc dcsrc dcoc_en 10k

* photodiode at the mean of a 50 uapp pattern
ipd 0 pd dc 25u ac 1
xpd pd in photodiode
iref 0 ref_in dc {25u*(1-dcoc)} ac 0

* slow ramps of either current for the dc transfers, at zero until a transient sets a span
* a dc sweep of the channel steps gmin at every point under ngspice's hsa behaviour, where the ramp continues from the last
vramp ramp 0 pwl(0 0 {ramp} 1)
vsignal signal 0 0
vreplica replica 0 0
bsignal 0 pd i = v(ramp)*v(signal)
breplica 0 ref_in i = v(ramp)*v(replica)

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames

* high range
* signal transfer
alter ipd ac = 1
alter iref ac = 0
ac dec 40 1e6 2e10
let tia = v(xdut.tia_out) - v(xdut.ref_out)
let channel = v(outp) - v(outn)
wrdata ac_high.txt real(tia) imag(tia) real(channel) imag(channel)

* reference transfer
alter ipd ac = 0
alter iref ac = 1
ac dec 40 1e6 2e10
let tia = v(xdut.tia_out) - v(xdut.ref_out)
wrdata ref_high.txt real(tia) imag(tia)
alter ipd ac = 1
alter iref ac = 0

* input-referred noise
noise v(xdut.tia_out, xdut.ref_out) ipd dec 20 1e5 1e10
setplot previous
wrdata noise_high.txt inoise_spectrum onoise_spectrum

* noise at the channel outputs, with the post-amplifier's and buffer's own
noise v(outp, outn) ipd dec 20 1e5 3e10
setplot previous
wrdata noise_channel_high.txt inoise_spectrum onoise_spectrum

* dc transfer and supply current
alter ipd dc = 0
alter vsignal dc = 2.5m
tran 20n 4u 0 20n
linearize
let current = v(ramp)*v(signal)
wrdata dc_high.txt current v(xdut.tia_out) v(xdut.ref_out) v(outp) v(outn) v(in) v(ref_in) i(vdd)

alter vsignal dc = 0
alter ipd dc = 25u

* dc transfer of the replica
alter iref dc = 0
alter vreplica dc = 2.5m
tran 20n 4u 0 20n
linearize
let current = v(ramp)*v(replica)
wrdata dcref_high.txt current v(xdut.ref_out) v(xdut.tia_out)
alter vreplica dc = 0
alter iref dc = 25u

* loop on, replica open: the channel's high-pass
* the replica's source is set here, since an altered value outlives alterparam and reset
alterparam dcoc=1
reset
alter iref dc = 0
ac dec 20 100 1e7
let channel = v(outp) - v(outn)
wrdata loop_ac_high.txt real(channel) imag(channel)
alterparam dcoc=0
reset
alter iref dc = 25u

* low range
alterparam hi=0
reset
* signal transfer
alter ipd ac = 1
alter iref ac = 0
ac dec 40 1e6 2e10
let tia = v(xdut.tia_out) - v(xdut.ref_out)
let channel = v(outp) - v(outn)
wrdata ac_low.txt real(tia) imag(tia) real(channel) imag(channel)

* reference transfer
alter ipd ac = 0
alter iref ac = 1
ac dec 40 1e6 2e10
let tia = v(xdut.tia_out) - v(xdut.ref_out)
wrdata ref_low.txt real(tia) imag(tia)
alter ipd ac = 1
alter iref ac = 0

* input-referred noise
noise v(xdut.tia_out, xdut.ref_out) ipd dec 20 1e5 1e10
setplot previous
wrdata noise_low.txt inoise_spectrum onoise_spectrum

* noise at the channel outputs, with the post-amplifier's and buffer's own
noise v(outp, outn) ipd dec 20 1e5 3e10
setplot previous
wrdata noise_channel_low.txt inoise_spectrum onoise_spectrum

* dc transfer and supply current
alter ipd dc = 0
alter vsignal dc = 2.5m
tran 20n 4u 0 20n
linearize
let current = v(ramp)*v(signal)
wrdata dc_low.txt current v(xdut.tia_out) v(xdut.ref_out) v(outp) v(outn) v(in) v(ref_in) i(vdd)

alter vsignal dc = 0
alter ipd dc = 25u

* dc transfer of the replica
alter iref dc = 0
alter vreplica dc = 2.5m
tran 20n 4u 0 20n
linearize
let current = v(ramp)*v(replica)
wrdata dcref_low.txt current v(xdut.ref_out) v(xdut.tia_out)
alter vreplica dc = 0
alter iref dc = 25u

* loop on, replica open: the channel's high-pass
* the replica's source is set here, since an altered value outlives alterparam and reset
alterparam dcoc=1
reset
alter iref dc = 0
ac dec 20 100 1e7
let channel = v(outp) - v(outn)
wrdata loop_ac_low.txt real(channel) imag(channel)
alterparam dcoc=0
reset
alter iref dc = 25u
.endc
.end
