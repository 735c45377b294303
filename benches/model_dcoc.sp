model dcoc: the offset-cancellation block alone, for the loop's parameters in the behavioural model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vdd=$VDD hi=1 force=1

* supply, bias tree, range and enable
vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
vrange range_hi 0 {hi*vdd}
ven dcoc_en 0 {vdd}

* outputs at their common mode with a differential error, the replica input at its level
vsensep sensp 0 $VCM
vsensen sensn 0 $VCM
vinject inject 0 $VREF

* the integrator is held by this source, or left free through a teraohm
* a slow ramp of the integrator in a transient, since a dc sweep steps gmin at every point under ngspice's hsa behaviour
vforce held 0 dc {vdd/2} pwl(0 0 100u {vdd})
rforce held xdcoc.vint {1/force - 1 + 1m}

xdcoc sensp sensn inject dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc

.control
set wr_singlescale
set wr_vecnames

* high range
alterparam hi = 1
alterparam force = 1
reset

* injected current and gain control against the integrator's level
tran 0.25u 100u 0 0.25u
linearize
wrdata dcoc_inject_high.txt v(held) i(vinject) v(gc)

* integrator current against the error at the outputs
* the integrator is held where the injection balances the sink, inside the transconductor's output range and below the clamp
meas tran hold_high find v(held) when i(vinject)=0
alter vforce dc = $&hold_high
dc vsensep $SENSE_LOW $SENSE_HIGH 10m
wrdata dcoc_sense_high.txt i(vforce)

* integrator free: the injected current at either end of the error, and in reset
alterparam force = 1e-15
reset
dc vsensep $FREE_LOW $FREE_HIGH $FREE_STEP
wrdata dcoc_free_high.txt i(vinject)
alter ven dc = 0
dc vsensep $FREE_LOW $FREE_HIGH $FREE_STEP
wrdata dcoc_reset_high.txt i(vinject)
alter ven dc = $VDD

* low range
alterparam hi = 0
alterparam force = 1
reset

* injected current and gain control against the integrator's level
tran 0.25u 100u 0 0.25u
linearize
wrdata dcoc_inject_low.txt v(held) i(vinject) v(gc)

* integrator current against the error at the outputs
* the integrator is held where the injection balances the sink, inside the transconductor's output range and below the clamp
meas tran hold_low find v(held) when i(vinject)=0
alter vforce dc = $&hold_low
dc vsensep $SENSE_LOW $SENSE_HIGH 10m
wrdata dcoc_sense_low.txt i(vforce)

* integrator free: the injected current at either end of the error, and in reset
alterparam force = 1e-15
reset
dc vsensep $FREE_LOW $FREE_HIGH $FREE_STEP
wrdata dcoc_free_low.txt i(vinject)
alter ven dc = 0
dc vsensep $FREE_LOW $FREE_HIGH $FREE_STEP
wrdata dcoc_reset_low.txt i(vinject)
alter ven dc = $VDD
.endc
.end
