loop_overload: phase margin of the signal and replica loops at the zeros' and ones' currents of the 2 mapp cases, gain control frozen
.include benches/photodiode.inc
.include benches/gain_control.inc

* supply, reference, range pin
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {vdd}
rrange rsrc range_hi 10k

* both tias at the swept level, the control from a source, offset-cancellation loop off
ipd 0 pd dc 0
xpd pd in photodiode
iref 0 ref_in dc 0
vgc gc 0 0

* leaf blocks, loops opened at fb and ref_fb
xbias ibias vbn vbp vbt vbleed vcas vdd 0 clevo_bias
xfront in fb ref_in ref_fb tia_out ref_out range_hi vbleed vcas gc vdd 0 clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd 0 clevo_postamp
xlimamp postp postn limp limn vbn vdd 0 clevo_limamp
xbuffer limp limn outp outn vbn vdd 0 clevo_buffer
cloadp outp 0 100f
cloadn outn 0 100f

* probes, zero at dc so both loops stay closed
vsignal in fb dc 0 ac 0
isignal 0 in dc 0 ac 0
vreplica ref_in ref_fb dc 0 ac 0
ireplica 0 ref_in dc 0 ac 0

.control
op
let supply = v(vdd)
set supply_text = "$&supply"
set pm_high_text = 180
set pm_low_text = 180
set pm_replica_high_text = 180
set pm_replica_low_text = 180

* the ideal case at its 1 ma mean and the 9 db case at 1.29 ma, each at its zeros and ones
foreach case 1 2
  if $case = 1
    set cname = ideal
    set mean_text = 1m
    set zeros_text = 0
    set ones_text = 2m
  else
    set cname = er9
    set mean_text = 1.29m
    set zeros_text = 0.29m
    set ones_text = 2.29m
  end
  foreach range 1 0
    if $range = 1
      set rname = high
      alter vrange dc = $supply_text
    else
      set rname = low
      alter vrange dc = 0
    end

    * control voltage from the block's own loop at the mean, then its supply off
    destroy all
    alter vgenvdd dc = $supply_text
    alter igenbias dc = 50u
    alter igen dc = $mean_text
    op
    let gc_value = v(gengc)
    set gc_text = "$&gc_value"
    echo "gc_{$cname}_{$rname}_v = $gc_text"
    alter vgc dc = $gc_text
    alter vgenvdd dc = 0
    alter igenbias dc = 0
    alter igen dc = 0

    foreach level 1 2
      if $level = 1
        set lname = zeros
        set current_text = $zeros_text
      else
        set lname = ones
        set current_text = $ones_text
      end
      alter ipd dc = $current_text
      alter iref dc = $current_text
      foreach probe 1 2
        if $probe = 1
          set pname = signal
        else
          set pname = replica
        end

        * voltage injection, then current injection, into the same probe
        destroy all
        if $probe = 1
          alter vsignal ac = 1
          ac dec 40 1e6 2e10
          let tv = -v(fb)/v(in)
          alter vsignal ac = 0
        else
          alter vreplica ac = 1
          ac dec 40 1e6 2e10
          let tv = -v(ref_fb)/v(ref_in)
          alter vreplica ac = 0
        end
        set vplot = $curplot
        if $probe = 1
          alter isignal ac = 1
          ac dec 40 1e6 2e10
          let iv = i(vsignal)
          alter isignal ac = 0
        else
          alter ireplica ac = 1
          ac dec 40 1e6 2e10
          let iv = i(vreplica)
          alter ireplica ac = 0
        end
        let ti = iv/(1 - iv)
        let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
        let tdb = db(t)
        let tph = 180/pi*cph(t)
        meas ac crossing when tdb=0 fall=1
        meas ac phase find tph at=crossing
        let pm = 180 + phase
        let crossing_mhz = crossing/1e6
        echo "pm_{$pname}_{$rname}_{$cname}_{$lname}_deg = $&pm"
        echo "crossing_{$pname}_{$rname}_{$cname}_{$lname}_mhz = $&crossing_mhz"
        if $probe = 1
          if $range = 1
            if pm < $pm_high_text
              set pm_high_text = "$&pm"
            end
          else
            if pm < $pm_low_text
              set pm_low_text = "$&pm"
            end
          end
        else
          if $range = 1
            if pm < $pm_replica_high_text
              set pm_replica_high_text = "$&pm"
            end
          else
            if pm < $pm_replica_low_text
              set pm_replica_low_text = "$&pm"
            end
          end
        end
      end
    end
  end
end

* rows, the least over both cases and both levels
echo "pm_high_deg = $pm_high_text"
echo "pm_low_deg = $pm_low_text"
echo "pm_replica_high_deg = $pm_replica_high_text"
echo "pm_replica_low_deg = $pm_replica_low_text"
.endc
.end
