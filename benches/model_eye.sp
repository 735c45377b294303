model eye: the fitted behavioural model driven by a prbs photocurrent
.include $MODEL_CARD
.include $PATTERN
.param vdd=$VDD
.param hi=$HIGH

* supply and range pin
vdd vdd 0 {vdd}
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* pattern straight into the model, replica at the pattern mean
xpattern 0 in $SOURCE
iref 0 ref_in dc $REFERENCE

vdcoc dcoc_en 0 0
nrx in ref_in outp outn range_hi dcoc_en vdd 0 clevo_fit
cloadp outp 0 100f
cloadn outn 0 100f

* the output is stored on the print grid alone, which keeps a 32767-bit run near two million points
.options interp

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran $PRINT_STEP $STOP 0 $MAX_STEP
let output = v(outp) - v(outn)
wrdata $WAVEFORM output
.endc
.end
