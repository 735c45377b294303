powerup: supply and bias ramped in 1 us, settling and power
.include ip/clevo.spice
.include benches/photodiode.inc

* supply, reference and range pin ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 50u)
vrange rsrc 0 pwl(0 0 1u {vdd})
rrange rsrc range_hi 10k

* offset-cancellation loop off, the replica fed by the bench
vdcoc dcsrc 0 0
rdcoc dcsrc dcoc_en 10k

* photocurrents at the pattern mean
ipd 0 pd pwl(0 0 1u 25u)
xpd pd in photodiode
iref 0 ref_in pwl(0 0 1u 25u)

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(vdd) i(vdd) v(xdut.tia_out) v(xdut.ref_out) v(outp) v(outn)
tran 1n 5u 0 2n

* power over the last half microsecond
meas tran supply_avg avg i(vdd) from=4.5u to=5u
let power_mw = -supply_avg*v(vdd)[length(v(vdd))-1]*1e3
echo "power_mw = $&power_mw"

* settling, counted from the start of the ramp: last time any node leaves a 5 mv band around its final value
let last = length(time) - 1
let tolerance = 5m
let err_sig = abs(v(xdut.tia_out) - v(xdut.tia_out)[last])
let err_ref = abs(v(xdut.ref_out) - v(xdut.ref_out)[last])
let err_outp = abs(v(outp) - v(outp)[last])
let err_outn = abs(v(outn) - v(outn)[last])
meas tran leave_sig when err_sig=tolerance cross=last
meas tran leave_ref when err_ref=tolerance cross=last
meas tran leave_outp when err_outp=tolerance cross=last
meas tran leave_outn when err_outn=tolerance cross=last
let leave = leave_sig
if leave_ref > leave
  let leave = leave_ref
end
if leave_outp > leave
  let leave = leave_outp
end
if leave_outn > leave
  let leave = leave_outn
end
let settle_us = leave/1u
echo "settle_us = $&settle_us"
.endc
.end
