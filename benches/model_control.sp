model control: both tias' dc transfers with the gain control frozen, for the shunt in the behavioural model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.param vdd=$VDD ramp=4u

* supply, reference, range pin and the control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange range_hi 0 {vdd}
vgc gc 0 0

* slow ramp of the photocurrent from zero, the replica at the 1 mA mean
vramp ramp 0 pwl(0 0 {ramp} 1)
vsignal signal 0 2.6m
bsignal 0 pd i = v(ramp)*v(signal)
xpd pd in photodiode
iref 0 ref_in dc 1m

* front end loaded by the post-amplifier, without the limiting stages whose outputs are not read
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp

.control
set wr_singlescale
set wr_vecnames

* high range
foreach control $GC_HIGH
  alter vgc dc = $control
  tran 20n 4u 0 20n
  linearize
  let current = v(ramp)*v(signal)
  wrdata control_high_{$control}.txt current v(tia_out) v(gc)
  destroy all
end

* low range
alter vrange dc = 0
foreach control $GC_LOW
  alter vgc dc = $control
  tran 20n 4u 0 20n
  linearize
  let current = v(ramp)*v(signal)
  wrdata control_low_{$control}.txt current v(tia_out) v(gc)
  destroy all
end
.endc
.end
