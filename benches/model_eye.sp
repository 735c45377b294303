model eye: the fitted behavioural model driven by a prbs photocurrent
.include $MODEL_CARD
.include $PATTERN
.param vdd=$VDD
.param hi=$HIGH loop=$LOOP

* supply, range pin and offset-cancellation pin
vdd vdd 0 {vdd}
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
vdcoc dcoc_en 0 {loop*vdd}

* the pattern reaches the model through a gate, so that the operating point sees its mean
xpattern 0 pattern $SOURCE
rpattern pattern 0 1meg
vgate gate 0 pwl(0 0 1p 1)
bpd 0 in i = $REFERENCE + (1u*v(pattern) - $REFERENCE)*v(gate)

* replica at the pattern mean with the loop off, open with it on
iref 0 ref_in dc {$REFERENCE*(1 - loop)}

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
