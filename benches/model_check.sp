model check: the fitted behavioural model in both ranges
.include $MODEL_CARD
.param vdd=$VDD
.param hi=1 dcoc=0

* supply, range pin and offset-cancellation pin
vdd vdd 0 {vdd}
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
vdcoc dcsrc 0 {dcoc*vdd}
rdcoc dcsrc dcoc_en 10k

* photocurrent straight into the model, which holds the photodiode and bond wire
ipd 0 in dc 25u ac 1
iref 0 ref_in dc {25u*(1-dcoc)}

nrx in ref_in outp outn range_hi dcoc_en vdd 0 clevo_fit
cloadp outp 0 100f
cloadn outn 0 100f

* a second model with its control held at the net current of the 1 mA mean, the replica at that mean and its loop off
ipdheld 0 inheld dc 0
irefheld 0 refheld dc 1m
nheld inheld refheld outpheld outnheld range_hi 0 vdd 0 clevo_held

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames

* high range
ac dec 40 1e6 2e10
let channel = v(outp) - v(outn)
wrdata model_ac_high.txt real(channel) imag(channel)
noise v(outp, outn) ipd dec 20 1e5 1e10
setplot previous
wrdata model_noise_high.txt inoise_spectrum onoise_spectrum
dc ipd 0 3m 10u
wrdata model_dc_high.txt v(nrx#peak)
dc iref 0 3m 10u
wrdata model_dcref_high.txt v(nrx#filtered)
dc ipdheld 0 3m 10u
wrdata model_held_high.txt v(nheld#peak)
alterparam dcoc=1
reset
ac dec 20 100 1e7
let channel = v(outp) - v(outn)
wrdata model_loop_ac_high.txt real(channel) imag(channel)
alterparam dcoc=0

* low range
alterparam hi=0
reset
ac dec 40 1e6 2e10
let channel = v(outp) - v(outn)
wrdata model_ac_low.txt real(channel) imag(channel)
noise v(outp, outn) ipd dec 20 1e5 1e10
setplot previous
wrdata model_noise_low.txt inoise_spectrum onoise_spectrum
dc ipd 0 3m 10u
wrdata model_dc_low.txt v(nrx#peak)
dc iref 0 3m 10u
wrdata model_dcref_low.txt v(nrx#filtered)
dc ipdheld 0 3m 10u
wrdata model_held_low.txt v(nheld#peak)
alterparam dcoc=1
reset
ac dec 20 100 1e7
let channel = v(outp) - v(outn)
wrdata model_loop_ac_low.txt real(channel) imag(channel)
.endc
.end
