noise: input-referred noise of the high range, 1 mhz to 500 mhz, loop off and on
.include ip/clevo.spice
.include benches/photodiode.inc
.param dcoc=0

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* offset-cancellation pin; with the loop on the replica takes no bench current
vdcoc dcsrc 0 {dcoc*vdd}
rdcoc dcsrc dcoc_en 10k

* photodiode at the mean of a 50 uapp pattern
ipd 0 pd dc 25u ac 1
xpd pd in photodiode
iref 0 ref_in {25u*(1-dcoc)}

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames

* loop off, the replica at the bench's reference
noise v(xdut.tia_out, xdut.ref_out) ipd dec 40 1e6 500e6
setplot noise2
let in_rms_na = inoise_total*1e9
let out_rms_uv = onoise_total*1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
wrdata noise_in.txt noise1.inoise_spectrum

* loop on, the injection and the integrator are the new sources
alterparam dcoc = 1
reset
noise v(xdut.tia_out, xdut.ref_out) ipd dec 40 1e6 500e6
setplot noise4
let in_rms_loop_na = inoise_total*1e9
let noise_loop_rise_pct = (in_rms_loop_na/noise2.in_rms_na - 1)*100
echo "in_rms_loop_na = $&in_rms_loop_na"
echo "noise_loop_rise_pct = $&noise_loop_rise_pct"
wrdata noise_in_loop.txt noise3.inoise_spectrum
.endc
.end
