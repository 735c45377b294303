supply: channel supply current with no light, both ranges
.include ip/clevo.spice
.include benches/photodiode.inc
.param hi=1

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* no light on either input
ipd 0 pd 0
xpd pd in photodiode
iref 0 ref_in 0

xdut in ref_in outp outn range_hi ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save i(vdd) v(outp) v(outn)

* idle current from a short transient, since a failed operating point would pass silently
tran 100p 200n
meas tran idle_high avg i(vdd) from=150n to=200n
let supply_high_ma = -idle_high*1e3
echo "supply_high_ma = $&supply_high_ma"

alterparam hi=0
reset
tran 100p 200n
meas tran idle_low avg i(vdd) from=150n to=200n
let supply_low_ma = -idle_low*1e3
echo "supply_low_ma = $&supply_low_ma"
let supply_ma = tran1.supply_high_ma
if supply_low_ma > supply_ma
  let supply_ma = supply_low_ma
end
echo "supply_ma = $&supply_ma"
.endc
.end
