ac: transimpedance and bandwidth in both ranges, loop off and on
.include ip/clevo.spice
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

* photodiode at the mean of a 50 uapp pattern
ipd 0 pd dc 25u ac 1
xpd pd in photodiode
iref 0 ref_in {25u*(1-dcoc)}

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(xdut.tia_out) v(xdut.ref_out)
set wr_singlescale
set wr_vecnames

* zt is read at 1 mhz, ten times the loop's high-pass corner or more
set suffix = ""
foreach loop 0 1
  alterparam dcoc = $loop

  * high range
  alterparam hi = 1
  reset
  ac dec 40 1e6 1e10
  let zt = db(v(xdut.tia_out) - v(xdut.ref_out))
  let zt_high_dbohm = zt[0]
  let peak_high_db = vecmax(zt) - zt[0]
  meas ac f3_high when zt=zt_high_dbohm-3 fall=1
  let bw_high_mhz = f3_high/1e6
  echo "zt_high{$suffix}_dbohm = $&zt_high_dbohm"
  echo "bw_high{$suffix}_mhz = $&bw_high_mhz"
  echo "peak_high{$suffix}_db = $&peak_high_db"
  wrdata zt_high{$suffix}.txt zt

  * low range
  alterparam hi = 0
  reset
  ac dec 40 1e6 1e10
  let zt = db(v(xdut.tia_out) - v(xdut.ref_out))
  let zt_low_dbohm = zt[0]
  let peak_low_db = vecmax(zt) - zt[0]
  meas ac f3_low when zt=zt_low_dbohm-3 fall=1
  let bw_low_mhz = f3_low/1e6
  echo "zt_low{$suffix}_dbohm = $&zt_low_dbohm"
  echo "bw_low{$suffix}_mhz = $&bw_low_mhz"
  echo "peak_low{$suffix}_db = $&peak_low_db"
  wrdata zt_low{$suffix}.txt zt

  set suffix = "_loop"
end
.endc
.end
