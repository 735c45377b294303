noise: input-referred noise of the high range, 1 mhz to 500 mhz
.include ip/clevo.spice
.include benches/photodiode.inc

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* photodiode at the mean of a 50 uapp pattern
ipd 0 pd dc 25u ac 1
xpd pd in photodiode
iref 0 ref_in 25u

xdut in ref_in outp outn range_hi ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
noise v(xdut.tia_out, xdut.ref_out) ipd dec 40 1e6 500e6
setplot noise2
let in_rms_na = inoise_total*1e9
let out_rms_uv = onoise_total*1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
set wr_singlescale
set wr_vecnames
wrdata noise_in.txt noise1.inoise_spectrum
display
.endc
.end
