loop: phase margin of the signal and replica loops by tian's probe, offset-cancellation loop off and on
.include benches/photodiode.inc
.param hi=1 dcoc=0

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k

* offset-cancellation pin; with the loop on the replica takes no bench current
vdcoc dcsrc 0 {dcoc*vdd}
rdcoc dcsrc dcoc_en 10k

* photodiode and replica current at the pattern mean
ipd 0 pd dc 25u
xpd pd in photodiode
iref 0 ref_in {25u*(1-dcoc)}

* leaf blocks, loops opened at fb and ref_fb
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in fb ref_in ref_fb tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn ref_in dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
cloadp outp 0 100f
cloadn outn 0 100f

* probes, zero at dc so both loops stay closed
vsignal in fb dc 0 ac 0
isignal 0 in dc 0 ac 0
vreplica ref_in ref_fb dc 0 ac 0
ireplica 0 ref_in dc 0 ac 0

.control
save v(in) v(fb) v(ref_in) v(ref_fb) i(vsignal) i(vreplica)
foreach loop 0 1
alterparam dcoc = $loop
if $loop = 0
  set suffix = ""
else
  set suffix = "_loop"
end
set rname = high
foreach rh 1 0
  alterparam hi = $rh
  reset
  set tag = pm_
  set node = in
  set back = fb
  foreach probe signal replica

    * voltage injection
    alter v{$probe} ac = 1
    alter i{$probe} ac = 0
    ac dec 40 1e6 2e10
    let tv = -v({$back})/v({$node})
    set vplot = $curplot

    * current injection
    alter v{$probe} ac = 0
    alter i{$probe} ac = 1
    ac dec 40 1e6 2e10
    let iv = i(v{$probe})
    let ti = iv/(1 - iv)
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let t0 = tdb[0]
    meas ac fc_{$probe}_{$rname} when tdb=0 fall=1
    meas ac ph_{$probe}_{$rname} find tph at=fc_{$probe}_{$rname}
    let pm = 180 + ph_{$probe}_{$rname}
    echo "{$tag}{$rname}{$suffix}_deg = $&pm"
    echo "loop_gain_{$probe}_{$rname}{$suffix}_db = $&t0"
    alter i{$probe} ac = 0

    set tag = pm_replica_
    set node = ref_in
    set back = ref_fb
  end
  set rname = low
end
end
.endc
.end
