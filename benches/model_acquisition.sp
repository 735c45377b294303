model acquisition: the fitted behavioural model with its offset-cancellation loop, ref_in open
.include $MODEL_CARD
.include $PATTERN

* supply, range and enable follow the case's schedule
vdd vdd 0 pwl($SUPPLY)
vrange range_hi 0 pwl($RANGE)
vdcoc dcoc_en 0 pwl($ENABLE)

* a unit prbs7 pattern scaled by the amplitude's schedule, at its mean until the gate opens
xpattern 0 pattern unit
rpattern pattern 0 1
vamplitude amplitude 0 pwl($AMPLITUDE)
vgate gate 0 pwl(0 0 1n 1)
bpd 0 in i = v(amplitude)*(0.5 + (v(pattern) - 0.5)*v(gate))

nrx in ref_in outp outn range_hi dcoc_en vdd 0 clevo_fit
cloadp outp 0 100f
cloadn outn 0 100f

* a millisecond is stored on the print grid alone
.options interp

.control
pre_osdi $OSDI
save v(outp) v(outn) v(nrx#filtered) v(nrx#peak) v(nrx#store)
tran $PRINT_STEP $STOP 0 $MAX_STEP
set filetype=binary
write acquisition.raw v(outp) v(outn) v(nrx#filtered) v(nrx#peak) v(nrx#store)
.endc
.end
