supply: channel supply current with no light, both ranges, offset-cancellation loop off and on
.include ip/clevo.spice
.include benches/photodiode.inc
.param hi=1 dcoc=0

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* offset-cancellation pin
vdcoc dcsrc 0 {dcoc*vdd}
rdcoc dcsrc dcoc_en 10k

* no light on either input
ipd 0 pd 0
xpd pd in photodiode
iref 0 ref_in 0

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save i(vdd) v(outp) v(outn)

* idle current from a short transient, since a failed operating point would pass silently
* the four runs are the plots tran1 to tran4
foreach loop 0 1
  alterparam dcoc = $loop
  foreach rh 1 0
    alterparam hi = $rh
    reset
    tran 100p 200n
    meas tran idle avg i(vdd) from=150n to=200n
    let idle_ma = -idle*1e3
    echo "supply_hi{$rh}_loop{$loop}_ma = $&idle_ma"
  end
end
let supply_ma = tran1.idle_ma
if tran2.idle_ma > supply_ma
  let supply_ma = tran2.idle_ma
end
if tran3.idle_ma > supply_ma
  let supply_ma = tran3.idle_ma
end
if tran4.idle_ma > supply_ma
  let supply_ma = tran4.idle_ma
end
echo "supply_ma = $&supply_ma"
.endc
.end
