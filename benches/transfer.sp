transfer: dc transfer of both tias with the gain control frozen at each mean and following the injection
.include benches/photodiode.inc
.include benches/gain_control.inc

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* front end with its control from a source, loaded by the post-amplifier as in the channel
* each tia's current is a start plus a unit ramp times a span, so a slow transient traces the dc transfer
* point to point; a dc sweep of this circuit repeats gmin stepping at every point
vramp ramp 0 pwl(0 0 2u 1)
vsigstart sigstart 0 0
vsigspan sigspan 0 0
vrefstart refstart 0 0
vrefspan refspan 0 0
bpd 0 pd i = v(sigstart) + v(ramp)*v(sigspan)
xpd pd in photodiode
bref 0 ref_in i = v(refstart) + v(ramp)*v(refspan)
vgc gc 0 0
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
set window_text = 1000
set share_text = -1
set follow_text = 1000
save v(gengc) v(ramp) v(in) v(tia_out) v(ref_in) v(ref_out) v(xpost.t1) @m.xpost.xm1t.msky130_fd_pr__nfet_01v8[vdsat]

* means and injected currents in ua
foreach ua 0 25 50 100 200 500 1000 1290 1300
  let current = $ua * 1e-6
  set current_text = "$&current"
  set rise_text = -1
  foreach range 1 0
    if $range = 1
      set rname = high
      alter vrange dc = $supply_text
    else
      set rname = low
      alter vrange dc = 0
    end

    * control voltage from the block's own loop at this mean
    destroy all
    alter vgenvdd dc = $supply_text
    alter igenbias dc = 50u
    alter igen dc = $current_text
    alter vsigstart dc = 0
    alter vsigspan dc = 0
    alter vrefstart dc = 0
    alter vrefspan dc = 0
    op
    let gc_value = v(gengc)
    set gc_text = "$&gc_value"
    echo "gc_{$rname}_{$ua}u_v = $gc_text"
    alter vgc dc = $gc_text

    * the source's supply is switched off for the sweeps, which then solve the swept front end alone
    alter vgenvdd dc = 0
    alter igenbias dc = 0
    alter igen dc = 0

    * frozen at the mean, each tia swept from zero to twice the mean with the other tia at the mean
    if $ua > 20
      let top = 2 * current
      set top_text = "$&top"
      foreach side 1 2
        destroy all
        if $side = 1
          set sname = signal
          alter vsigstart dc = 0
          alter vsigspan dc = $top_text
          alter vrefstart dc = $current_text
          alter vrefspan dc = 0
        else
          set sname = replica
          alter vsigstart dc = $current_text
          alter vsigspan dc = 0
          alter vrefstart dc = 0
          alter vrefspan dc = $top_text
        end
        tran 10n 2u 0 10n
        linearize
        if $side = 1
          let out = v(tia_out)
          let drop = v(in) - v(tia_out)
          let swept = v(ramp) * $top_text
          wrdata transfer_{$rname}_{$ua}u.txt swept out
        else
          let out = v(ref_out)
          let drop = v(ref_in) - v(ref_out)
        end

        * largest rise of the output over any later point, and the first tail's least headroom
        let count = length(out)
        let lowest = out[0]
        let rise = 0
        let k = 1
        while k < count
          if out[k] - lowest > rise
            let rise = out[k] - lowest
          end
          if out[k] < lowest
            let lowest = out[k]
          end
          let k = k + 1
        end
        let rise_mv = 1000 * rise
        let tail = v(xpost.t1) - @m.xpost.xm1t.msky130_fd_pr__nfet_01v8[vdsat]
        let window_mv = 1000 * vecmin(tail)
        let low_v = vecmin(out)
        echo "rise_{$sname}_{$rname}_{$ua}u_mv = $&rise_mv"
        echo "window_{$sname}_{$rname}_{$ua}u_mv = $&window_mv"
        echo "low_{$sname}_{$rname}_{$ua}u_v = $&low_v"
        if rise_mv > $rise_text
          set rise_text = "$&rise_mv"
        end
        if window_mv < $window_text
          set window_text = "$&window_mv"
        end

        * at the small-signal mean, the share of the feedback current that bypasses rf, against the control held off,
        * at a quarter, half, three quarters and the whole of the sweep
        if $ua = 25
          let quarter = floor((count - 1) / 4)
          let last = count - 1
          let held1 = drop[quarter]
          let held2 = drop[2 * quarter]
          let held3 = drop[3 * quarter]
          let held4 = drop[last]
          set count_text = "$&count"
          set quarter_text = "$&quarter"
          set held1_text = "$&held1"
          set held2_text = "$&held2"
          set held3_text = "$&held3"
          set held4_text = "$&held4"
          alter vgc dc = 0
          destroy all
          tran 10n 2u 0 10n
          linearize
          if $side = 1
            let free = v(in) - v(tia_out)
          else
            let free = v(ref_in) - v(ref_out)
          end
          if length(free) <> $count_text
            echo "the sweep with the control held off has another length"
          else
            let quarter = $quarter_text
            let last = $count_text - 1
            let held = vector(4)
            let held[0] = $held1_text
            let held[1] = $held2_text
            let held[2] = $held3_text
            let held[3] = $held4_text
            let free_points = vector(4)
            let free_points[0] = free[quarter]
            let free_points[1] = free[2 * quarter]
            let free_points[2] = free[3 * quarter]
            let free_points[3] = free[last]
            let share_pct = 100 * vecmax(1 - held / free_points)
            echo "share_{$sname}_{$rname}_pct = $&share_pct"
            if share_pct > $share_text
              set share_text = "$&share_pct"
            end
          end
          alter vgc dc = $gc_text
        end
      end
    end

    * following the injection below the 9 db balance: the replica carries the injection,
    * the signal is swept from just above it to the 2.29 ma of that case's ones
    if $ua < 1290
      destroy all
      let step = (2.29e-3 - current) / 25
      let start = current + step
      let span = 2.29e-3 - start
      set start_text = "$&start"
      set span_text = "$&span"
      alter vsigstart dc = $start_text
      alter vsigspan dc = $span_text
      alter vrefstart dc = $current_text
      alter vrefspan dc = 0
      tran 10n 2u 0 10n
      let margin_mv = 1000 * vecmin(v(ref_out) - v(tia_out))
      echo "follow_{$rname}_{$ua}u_mv = $&margin_mv"
      if margin_mv < $follow_text
        set follow_text = "$&margin_mv"
      end
    end
  end
  if $ua > 20
    echo "rise_{$ua}u_mv = $rise_text"
  end
end

* rows, each printed only once measured, since its starting value would pass
if $window_text < 1000
  echo "window_mv = $window_text"
else
  echo "no window measured"
end
if $share_text > -1
  echo "shunt_share_pct = $share_text"
else
  echo "no shunt share measured"
end
if $follow_text < 1000
  echo "follow_margin_mv = $follow_text"
else
  echo "no follow margin measured"
end
.endc
.end
