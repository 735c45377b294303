dcoc_ac: high-pass corner of the closed offset-cancellation loop
.include benches/photodiode.inc
.param hi=1 ilight=0

* supply, reference, pins through 10 kohm
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {hi*vdd}
rrange rsrc range_hi 10k
ven esrc 0 {vdd}
ren esrc dcoc_en 10k

* photodiode, ref_in fed only by the loop
ipd 0 pd dc {ilight} ac 1
xpd pd in photodiode

xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
xdcoc outp outn ref_in dcoc_en range_hi vbn vbp gc vdd 0 clevo_dcoc
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
save outp outn

* corner where the response falls 3 db below its level at 10 mhz, zero light and the 25 ua mean, both ranges
foreach h 1 0
  foreach il 0 25e-6
    alterparam hi=$h
    alterparam ilight=$il
    reset
    ac dec 20 10 1e7
    let h_db = db(v(outp) - v(outn))
    let band_db = h_db[length(h_db)-1]

    * a failed measure keeps its old value, so it runs only where the response starts below the corner,
    * and a case without a crossing prints 1e6 khz, which fails the row
    let corner = -1
    let low_db = h_db[0]
    if low_db < band_db - 3
      meas ac corner when h_db=band_db-3 rise=1
    end
    let corner_khz = 1e6
    if corner > 0
      let corner_khz = corner/1e3
    end
    set corner_{$h}_{$il} = "$&corner_khz"
  end
end

let corner_high_dark_khz = $corner_1_0
let corner_high_mean_khz = $corner_1_25e-6
let corner_low_dark_khz = $corner_0_0
let corner_low_mean_khz = $corner_0_25e-6
let corner_high_khz = max(corner_high_dark_khz, corner_high_mean_khz)
let corner_low_khz = max(corner_low_dark_khz, corner_low_mean_khz)
let corner_khz = max(corner_high_khz, corner_low_khz)
let corner_smallest_khz = min(min(corner_high_dark_khz, corner_high_mean_khz), min(corner_low_dark_khz, corner_low_mean_khz))
echo "corner_high_dark_khz = $&corner_high_dark_khz"
echo "corner_high_mean_khz = $&corner_high_mean_khz"
echo "corner_low_dark_khz = $&corner_low_dark_khz"
echo "corner_low_mean_khz = $&corner_low_mean_khz"
echo "corner_high_khz = $&corner_high_khz"
echo "corner_low_khz = $&corner_low_khz"
echo "corner_khz = $&corner_khz"
echo "corner_smallest_khz = $&corner_smallest_khz"
.endc
.end
