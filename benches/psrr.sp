psrr: supply ripple at outp - outn referred to the photocurrent, both ranges
.include ip/clevo.spice
.include benches/photodiode.inc
.param hi=1

* supply with the ripple, reference, range pin
* the range pin is taken from the rippled supply, as a pin tied high on the board would be
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 50u
erange rsrc 0 vdd 0 {hi}
rrange rsrc range_hi 10k

* offset-cancellation loop on, as in use, its enable taken from the rippled supply
* the injection's ripple into ref_in makes the 10 mhz figures about 4 ua/v worse than with the loop off at tt
erdcoc dcsrc 0 vdd 0 1
rdcoc dcsrc dcoc_en 10k

* photodiode at the mean of a 50 uapp pattern, ref_in open
ipd 0 pd dc 25u ac 0
xpd pd in photodiode

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(vdd) v(outp) v(outn) v(xdut.tia_out) v(xdut.ref_out) v(xdut.xfront.ref_raw)
save v(xdut.xpost.shiftp) v(xdut.xpost.shiftn) v(xdut.postp) v(xdut.postn) v(xdut.limp) v(xdut.limn)
set wr_singlescale
set wr_vecnames

* high range, the ripple run and then the photocurrent run on the same grid
* the ratio needs both complex runs, so the ripple run's vectors are read from its own plot
ac dec 40 1e6 1e9
let ripple_high = v(outp) - v(outn)
let tia_high = db(v(vdd)) - db(v(xdut.tia_out) - v(xdut.ref_out))
let tia_ripple_high = db(v(xdut.tia_out)) - db(v(vdd))
let trace_tia_high = v(xdut.tia_out) - v(xdut.ref_out)
let trace_shift_high = v(xdut.xpost.shiftp) - v(xdut.xpost.shiftn)
let trace_post_high = v(xdut.postp) - v(xdut.postn)
let trace_lim_high = v(xdut.limp) - v(xdut.limn)
let trace_sig_high = v(xdut.tia_out)
let trace_ref_high = v(xdut.ref_out)
let trace_raw_high = v(xdut.xfront.ref_raw)
let trace_shiftp_high = v(xdut.xpost.shiftp)
let trace_shiftn_high = v(xdut.xpost.shiftn)
set ripple_plot = $curplot
alter @vdd[acmag] = 0
alter @ipd[acmag] = 1
ac dec 40 1e6 1e9
let zt = v(outp) - v(outn)
let uav = 1e6 * mag({$ripple_plot}.ripple_high) / mag(zt)
let zt_dbohm = db(zt)
let tia = {$ripple_plot}.tia_high
let tia_ripple = {$ripple_plot}.tia_ripple_high
meas ac psrr_high_10m_uav find uav at=10e6
meas ac psrr_high_300m_uav find uav at=300e6
meas ac psrr_high_worst_uav max uav
meas ac psrr_high_worst_hz max_at uav
meas ac tia_psrr_high_10m_db find tia at=10e6
meas ac tia_psrr_high_300m_db find tia at=300e6
wrdata psrr_high.txt uav zt_dbohm tia tia_ripple

* trace: the ripple referred to the photocurrent at each stage's differential output, in ua/v,
* and the ripple on tia_out, ref_out, the unfiltered replica output and the shifted nodes, in db
let at_tia = 1e6 * mag({$ripple_plot}.trace_tia_high) / mag(v(xdut.tia_out) - v(xdut.ref_out))
let at_shift = 1e6 * mag({$ripple_plot}.trace_shift_high) / mag(v(xdut.xpost.shiftp) - v(xdut.xpost.shiftn))
let at_post = 1e6 * mag({$ripple_plot}.trace_post_high) / mag(v(xdut.postp) - v(xdut.postn))
let at_lim = 1e6 * mag({$ripple_plot}.trace_lim_high) / mag(v(xdut.limp) - v(xdut.limn))
let sig = db({$ripple_plot}.trace_sig_high)
let ref = db({$ripple_plot}.trace_ref_high)
let raw = db({$ripple_plot}.trace_raw_high)
let shiftp = db({$ripple_plot}.trace_shiftp_high)
let shiftn = db({$ripple_plot}.trace_shiftn_high)
wrdata trace_high.txt at_tia at_shift at_post at_lim uav sig ref raw shiftp shiftn

* low range
alterparam hi=0
reset
alter @vdd[acmag] = 1
alter @ipd[acmag] = 0
ac dec 40 1e6 1e9
let ripple_low = v(outp) - v(outn)
let tia_low = db(v(vdd)) - db(v(xdut.tia_out) - v(xdut.ref_out))
let tia_ripple_low = db(v(xdut.tia_out)) - db(v(vdd))
let trace_tia_low = v(xdut.tia_out) - v(xdut.ref_out)
let trace_shift_low = v(xdut.xpost.shiftp) - v(xdut.xpost.shiftn)
let trace_post_low = v(xdut.postp) - v(xdut.postn)
let trace_lim_low = v(xdut.limp) - v(xdut.limn)
let trace_sig_low = v(xdut.tia_out)
let trace_ref_low = v(xdut.ref_out)
let trace_raw_low = v(xdut.xfront.ref_raw)
let trace_shiftp_low = v(xdut.xpost.shiftp)
let trace_shiftn_low = v(xdut.xpost.shiftn)
set ripple_plot = $curplot
alter @vdd[acmag] = 0
alter @ipd[acmag] = 1
ac dec 40 1e6 1e9
let zt = v(outp) - v(outn)
let uav = 1e6 * mag({$ripple_plot}.ripple_low) / mag(zt)
let zt_dbohm = db(zt)
let tia = {$ripple_plot}.tia_low
let tia_ripple = {$ripple_plot}.tia_ripple_low
meas ac psrr_low_10m_uav find uav at=10e6
meas ac psrr_low_300m_uav find uav at=300e6
meas ac psrr_low_worst_uav max uav
meas ac psrr_low_worst_hz max_at uav
meas ac tia_psrr_low_10m_db find tia at=10e6
meas ac tia_psrr_low_300m_db find tia at=300e6
wrdata psrr_low.txt uav zt_dbohm tia tia_ripple

* trace: the ripple referred to the photocurrent at each stage's differential output, in ua/v,
* and the ripple on tia_out, ref_out, the unfiltered replica output and the shifted nodes, in db
let at_tia = 1e6 * mag({$ripple_plot}.trace_tia_low) / mag(v(xdut.tia_out) - v(xdut.ref_out))
let at_shift = 1e6 * mag({$ripple_plot}.trace_shift_low) / mag(v(xdut.xpost.shiftp) - v(xdut.xpost.shiftn))
let at_post = 1e6 * mag({$ripple_plot}.trace_post_low) / mag(v(xdut.postp) - v(xdut.postn))
let at_lim = 1e6 * mag({$ripple_plot}.trace_lim_low) / mag(v(xdut.limp) - v(xdut.limn))
let sig = db({$ripple_plot}.trace_sig_low)
let ref = db({$ripple_plot}.trace_ref_low)
let raw = db({$ripple_plot}.trace_raw_low)
let shiftp = db({$ripple_plot}.trace_shiftp_low)
let shiftn = db({$ripple_plot}.trace_shiftn_low)
wrdata trace_low.txt at_tia at_shift at_post at_lim uav sig ref raw shiftp shiftn
.endc
.end
