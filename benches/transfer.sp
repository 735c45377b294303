transfer: dc transfer of both tias with the gain control frozen at each mean and following the injection
.include benches/photodiode.inc
.include benches/gain_control.inc

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* front end swept with its control from a source, loaded as in the channel
ipd 0 pd dc 0
xpd pd in photodiode
iref 0 ref_in dc 0
vgc gc 0 0
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
cloadp outp 0 100f
cloadn outn 0 100f

.control
* every analysis starts from an empty set of plots, so a failed one leaves its figure unprinted
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
set window_text = 1000
set share_text = -1
set follow_text = 1000

* means and injected currents in ua
foreach ua 0 25 50 100 200 500 1000 1250 1290 1300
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
    alter ipd dc = 0
    alter iref dc = 0
    op
    let gc_value = v(gengc)
    let injection = -i(vgenvdd)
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
      let step = top / 25
      set top_text = "$&top"
      set step_text = "$&step"
      foreach side 1 2
        destroy all
        if $side = 1
          set sname = signal
          alter iref dc = $current_text
          alter ipd dc = 0
          dc ipd 0 $top_text $step_text
          let out = v(tia_out)
          let drop = v(in) - v(tia_out)
          wrdata transfer_{$rname}_{$ua}u.txt out
        else
          set sname = replica
          alter ipd dc = $current_text
          alter iref dc = 0
          dc iref 0 $top_text $step_text
          let out = v(ref_out)
          let drop = v(ref_in) - v(ref_out)
        end

        * largest rise of the output over any later point, and the first tail's least headroom
        let n = length(out)
        let lowest = out[0]
        let rise = 0
        let k = 1
        while k < n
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

        * at the small-signal mean, the share of the feedback current that bypasses rf, against the control held off
        if $ua = 25
          let held = drop
          alter vgc dc = 0
          destroy all
          if $side = 1
            dc ipd 0 $top_text $step_text
            let free = v(in) - v(tia_out)
          else
            dc iref 0 $top_text $step_text
            let free = v(ref_in) - v(ref_out)
          end
          let share = 0
          let k = 2
          while k < n
            if 1 - held[k] / free[k] > share
              let share = 1 - held[k] / free[k]
            end
            let k = k + 1
          end
          let share_pct = 100 * share
          echo "share_{$sname}_{$rname}_pct = $&share_pct"
          if share_pct > $share_text
            set share_text = "$&share_pct"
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
      set start_text = "$&start"
      set step_text = "$&step"
      alter iref dc = $current_text
      alter ipd dc = 0
      dc ipd $start_text 2.29m $step_text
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

* rows
echo "window_mv = $window_text"
echo "shunt_share_pct = $share_text"
echo "follow_margin_mv = $follow_text"
.endc
.end
