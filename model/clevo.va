`include "disciplines.vams"
`include "constants.vams"

module clevo_model(in, ref_in, outp, outn, range_hi, dcoc_en, vdd, vss);
    inout in, ref_in, outp, outn, range_hi, dcoc_en, vdd, vss;
    electrical in, ref_in, outp, outn, range_hi, dcoc_en, vdd, vss;

    // photodiode and bond wire
    electrical pd, bond;
    branch (pd, bond) bondwire;

    // two pole-zero pairs, shunt-peaked load, replica and its filter
    electrical slow, fast, peak, coil, reference, filtered;
    branch (coil, vss) inductor;

    // post-amplifier and buffer poles
    electrical post1, post2, buffer;

    // noise voltage for the capacitive input noise, and the band-pass noise's two sections
    electrical noise_node, band_low, band_pass;

    // offset-cancellation loop: integrator, bias start, fast-mode timer, range and transition detectors
    electrical store, bias, fast_time, range_seen, recent, activity;

    // each tia's linear drop across zt and its gain-control shunt
    electrical shunt_signal, shunt_replica;

    // photodiode, bond wire, input sensing
    parameter real cd = 600e-15 from (0:inf);
    parameter real lb = 1e-9 from (0:inf);
    parameter real rb = 0.314 from [0:inf);
    parameter real rsense = 1.0 from (0:inf);
    parameter real rout = 10.0 from (0:inf);
    parameter real cnoise = 1e-12 from (0:inf);

    // dc levels and supply current
    parameter real vin_hi = 0.68, vin_lo = 0.68;
    parameter real vref_hi = 0.68, vref_lo = 0.68;
    parameter real vcm_hi = 0.68, vcm_lo = 0.68;
    parameter real vos_hi = 0.0, vos_lo = 0.0;
    parameter real idd_hi = 5.6e-3 from [0:inf), idd_lo = 5.6e-3 from [0:inf);

    // transimpedance: input resistance, pole-zero pairs, active-inductor peaking
    parameter real zt_hi = 2880 from (0:inf), zt_lo = 1090 from (0:inf);
    parameter real rin_hi = 50 from (0:inf), rin_lo = 30 from (0:inf);
    parameter real tzero_slow_hi = 3e-9 from (0:inf), tzero_slow_lo = 3e-9 from (0:inf);
    parameter real tpole_slow_hi = 3e-9 from (0:inf), tpole_slow_lo = 3e-9 from (0:inf);
    parameter real tzero_fast_hi = 1e-10 from (0:inf), tzero_fast_lo = 1e-10 from (0:inf);
    parameter real tpole_fast_hi = 1e-10 from (0:inf), tpole_fast_lo = 1e-10 from (0:inf);
    parameter real m_hi = 1.4 from (0:inf), m_lo = 1.3 from (0:inf);
    parameter real tau_hi = 130e-12 from (0:inf), tau_lo = 80e-12 from (0:inf);

    // dc transfer of each tia: the output follows the linear drop zt*i down to a floor
    // floor + slope*i + curve*i^2 (volts from the level at zero light), joined over a knee
    parameter real floor_hi = -0.54 from (-inf:0), floor_lo = -0.52 from (-inf:0);
    parameter real slope_hi = 0, slope_lo = 0;
    parameter real curve_hi = 0, curve_lo = 0;
    parameter real knee_hi = 0.05 from (0:inf), knee_lo = 0.05 from (0:inf);
    parameter real floor_ref_hi = -0.54 from (-inf:0), floor_ref_lo = -0.52 from (-inf:0);
    parameter real slope_ref_hi = 0, slope_ref_lo = 0;
    parameter real curve_ref_hi = 0, curve_ref_lo = 0;
    parameter real knee_ref_hi = 0.05 from (0:inf), knee_ref_lo = 0.05 from (0:inf);

    // gain control: gc is at vss below the onset, and above it
    // gc_base + gc_slope*ln(1 + (inet - gc_onset)/gc_current) of the net injected current inet;
    // a non-negative hold_net holds inet for the control, as a bench that freezes gc does
    parameter real gc_onset = 35e-6, gc_width = 5e-6 from (0:inf);
    parameter real gc_base = 1.0 from [0:inf), gc_slope = 0.1 from [0:inf), gc_current = 100e-6 from (0:inf);
    parameter real hold_net = -1;

    // each tia's shunt across zt, a square-law nfet with its source on the output, which carries
    // kshunt/2*(relu(x + d)^2 - relu(x)^2) at a drop d, with x = gc - vshunt
    parameter real kshunt_hi = 0 from [0:inf), kshunt_lo = 0 from [0:inf);
    parameter real vshunt_hi = 1.5, vshunt_lo = 1.5;
    parameter real shunt_width = 0.05 from (0:inf);

    // replica and its filter
    parameter real tref1_hi = 3e-9 from (0:inf), tref1_lo = 3e-9 from (0:inf);
    parameter real tref2_hi = 0.1e-9 from (0:inf), tref2_lo = 0.1e-9 from (0:inf);

    // post-amplifier and buffer
    parameter real apost_hi = -5.4, apost_lo = -5.8;
    parameter real tpost1_hi = 50e-12 from (0:inf), tpost1_lo = 50e-12 from (0:inf);
    parameter real tpost2_hi = 50e-12 from (0:inf), tpost2_lo = 50e-12 from (0:inf);
    parameter real tbuffer_hi = 20e-12 from (0:inf), tbuffer_lo = 20e-12 from (0:inf);
    parameter real vosat_hi = 0.7 from (0:inf), vosat_lo = 0.7 from (0:inf);

    // input noise densities: white (A^2/Hz), flicker (A^2 at 1 Hz), capacitive (A^2/Hz at 1 GHz),
    // the replica's white current, which its filter shapes, and a band-pass density,
    // nband times |s*tband_low/((1 + s*tband_low)(1 + s*tband_high))|^2 (A^2/Hz)
    parameter real nwhite_hi = 0 from [0:inf), nwhite_lo = 0 from [0:inf);
    parameter real nflicker_hi = 0 from [0:inf), nflicker_lo = 0 from [0:inf);
    parameter real ncap_hi = 0 from [0:inf), ncap_lo = 0 from [0:inf);
    parameter real nref_hi = 0 from [0:inf), nref_lo = 0 from [0:inf);
    parameter real nband_hi = 0 from [0:inf), nband_lo = 0 from [0:inf);
    parameter real tband_low_hi = 1e-8 from (0:inf), tband_low_lo = 1e-8 from (0:inf);
    parameter real tband_high_hi = 1e-8 from (0:inf), tband_high_lo = 1e-8 from (0:inf);

    // offset-cancellation loop
    // offset: input-referred offset of the forward path, in V at tia_out - ref_out
    // rate: integrator slope per volt of outp - outn (1/s), linear within vlin, then slewing
    // gm_inject: injected current per volt of integrator; isink: the fixed sink while enabled
    // iclamp: largest injected current, switched with the range
    // fast mode: kfast times the rate for tfast after enable, power-up or a range change, and while
    // the output rests beyond vquiet with no transitions (activity below vquiet over tquiet)
    parameter real offset = 0;
    parameter real rate_hi = 400 from (0:inf), rate_lo = 400 from (0:inf);
    parameter real vlin = 0.07 from (0:inf);
    parameter real gm_inject_hi = 0.6e-3 from (0:inf), gm_inject_lo = 1.2e-3 from (0:inf);
    parameter real isink = 30e-6 from [0:inf);
    parameter real iclamp_hi = 0.4e-3 from (0:inf), iclamp_lo = 0.7e-3 from (0:inf);
    parameter real kfast = 50 from [1:inf);
    parameter real tfast = 20e-6 from (0:inf);
    parameter real vquiet = 0.1 from (0:inf);
    parameter real tactivity = 20e-9 from (0:inf), tquiet = 200e-9 from (0:inf);
    parameter real vbias_on = 1.2 from (0:inf), tbias = 2e-6 from (0:inf);

    real sel, vin0, vref0, zt, rin, tzero_slow, tpole_slow, tzero_fast, tpole_fast, m, tau, tref1, tref2;
    real apost, tpost1, tpost2, tbuffer, vosat, vcm, vos;
    real active, gm_inject, top, error, deviation, quiet, timed, change, speed, iinject;
    real inet, gc, kshunt, vshunt, on0, on_signal, on_replica;
    real iph, iref, itia, drop, drop_ref, tband_low, vslow, vfast, ctank, lcoil, vtia, vout;

    // each range's parameters are blended by sel, so a range change is continuous
    analog function real mix;
        input sel, high, low;
        real sel, high, low;
        mix = sel*high + (1.0 - sel)*low;
    endfunction

    // level of a tia output against its level at zero light: the larger of the linear drop and the floor
    analog function real level;
        input i, line, base, slope, curve, knee;
        real i, line, base, slope, curve, knee, bottom;
        begin
            bottom = base + slope*i + curve*i*i;
            level = 0.5*(line + bottom + sqrt((line - bottom)*(line - bottom) + knee*knee))
                - 0.5*(base + sqrt(base*base + knee*knee));
        end
    endfunction

    analog function real relu;
        input x, width;
        real x, width;
        relu = 0.5*(x + sqrt(x*x + width*width));
    endfunction

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5*(1.0 + tanh(x/width));
    endfunction

    analog function real limit;
        input x, level;
        real x, level;
        limit = level*tanh(x/level);
    endfunction

    analog begin
        sel = step(V(range_hi, vss) - 0.5*V(vdd, vss), 0.02);
        vin0 = mix(sel, vin_hi, vin_lo);
        vref0 = mix(sel, vref_hi, vref_lo);
        zt = mix(sel, zt_hi, zt_lo);
        rin = mix(sel, rin_hi, rin_lo);
        tzero_slow = mix(sel, tzero_slow_hi, tzero_slow_lo);
        tpole_slow = mix(sel, tpole_slow_hi, tpole_slow_lo);
        tzero_fast = mix(sel, tzero_fast_hi, tzero_fast_lo);
        tpole_fast = mix(sel, tpole_fast_hi, tpole_fast_lo);
        m = mix(sel, m_hi, m_lo);
        tau = mix(sel, tau_hi, tau_lo);
        tref1 = mix(sel, tref1_hi, tref1_lo);
        tref2 = mix(sel, tref2_hi, tref2_lo);
        apost = mix(sel, apost_hi, apost_lo);
        tpost1 = mix(sel, tpost1_hi, tpost1_lo);
        tpost2 = mix(sel, tpost2_hi, tpost2_lo);
        tbuffer = mix(sel, tbuffer_hi, tbuffer_lo);
        vosat = mix(sel, vosat_hi, vosat_lo);
        vcm = mix(sel, vcm_hi, vcm_lo);
        vos = mix(sel, vos_hi, vos_lo);

        // input pins hold the tia's input levels and sense the photocurrents
        I(in, vss) <+ (V(in, vss) - vin0)/rsense;
        I(ref_in, vss) <+ (V(ref_in, vss) - vref0)/rsense;
        iph = (V(in, vss) - vin0)/rsense;
        iref = (V(ref_in, vss) - vref0)/rsense;
        I(vdd, vss) <+ mix(sel, idd_hi, idd_lo);

        // photodiode, bond wire and the tia's input resistance
        I(pd, vss) <+ -iph + ddt(cd*V(pd, vss));
        V(bondwire) <+ rb*I(bondwire) + ddt(lb*I(bondwire));
        I(bond, vss) <+ V(bond, vss)/rin;
        itia = V(bond, vss)/rin;

        // input noise, referred to the photodiode
        I(pd, vss) <+ white_noise(mix(sel, nwhite_hi, nwhite_lo), "white");
        I(pd, vss) <+ flicker_noise(mix(sel, nflicker_hi, nflicker_lo), 1.0, "flicker");
        I(noise_node, vss) <+ V(noise_node, vss);
        I(noise_node, vss) <+ white_noise(mix(sel, ncap_hi, ncap_lo)/pow(2.0*`M_PI*1e9*cnoise, 2), "capacitive");
        I(pd, vss) <+ ddt(cnoise*V(noise_node, vss));
        tband_low = mix(sel, tband_low_hi, tband_low_lo);
        I(band_low, vss) <+ V(band_low, vss) + ddt(mix(sel, tband_high_hi, tband_high_lo)*V(band_low, vss));
        I(band_low, vss) <+ white_noise(mix(sel, nband_hi, nband_lo), "band");
        I(band_pass, vss) <+ V(band_pass, vss) + ddt(tband_low*V(band_pass, vss)) - ddt(tband_low*V(band_low, vss));
        I(pd, vss) <+ V(band_pass, vss);

        // loop: enabled once the bias is up, and held in reset otherwise
        I(bias, vss) <+ V(bias, vss) - step(V(vdd, vss) - vbias_on, 0.02) + ddt(tbias*V(bias, vss));
        active = step(V(dcoc_en, vss) - 0.5*V(vdd, vss), 0.02)*step(V(bias, vss) - 0.5, 0.02);
        gm_inject = mix(sel, gm_inject_hi, gm_inject_lo);
        top = (mix(sel, iclamp_hi, iclamp_lo) + isink)/gm_inject;
        error = V(outp, outn);

        // fast mode after a range change, enable or power-up, for tfast
        I(range_seen, vss) <+ V(range_seen, vss) - sel + ddt(20e-9*V(range_seen, vss));
        change = tanh((sel - V(range_seen, vss))*(sel - V(range_seen, vss))/0.0025);
        // the timer charges towards 1 and passes one half tfast after its release
        I(fast_time, vss) <+ ddt(tfast/ln(2.0)*V(fast_time, vss)) - active*(1.0 - V(fast_time, vss));
        I(fast_time, vss) <+ (1e4*(1.0 - active) + 1e5*change)*V(fast_time, vss);
        timed = step(0.5 - V(fast_time, vss), 0.01);

        // fast mode while the output rests at one level
        I(recent, vss) <+ V(recent, vss) - error + ddt(tactivity*V(recent, vss));
        deviation = sqrt((error - V(recent, vss))*(error - V(recent, vss)) + 1e-6);
        I(activity, vss) <+ V(activity, vss) - deviation + ddt(tquiet*V(activity, vss));
        quiet = step(vquiet - V(activity, vss), 0.1*vquiet)*step(sqrt(error*error + 1e-6) - vquiet, 0.1*vquiet);
        speed = 1.0 + (kfast - 1.0)*(1.0 - (1.0 - timed)*(1.0 - quiet));

        // integrator between its reset level and the clamp; its reset and clamp outrun the fast mode
        I(store, vss) <+ ddt(V(store, vss)) - active*speed*mix(sel, rate_hi, rate_lo)*vlin*tanh(error/vlin);
        I(store, vss) <+ 1e8*(1.0 - active)*V(store, vss);
        I(store, vss) <+ 1e6*(relu(V(store, vss) - top, 1e-5) - relu(-V(store, vss), 1e-5));
        iinject = active*(gm_inject*relu(V(store, vss), 1e-3) - isink);

        // gain control from the net injected current
        if (hold_net >= 0.0)
            inet = hold_net;
        else
            inet = iinject;
        gc = step(inet - gc_onset, gc_width)*(gc_base + gc_slope*ln(1.0 + relu(inet - gc_onset, gc_width)/gc_current));
        kshunt = mix(sel, kshunt_hi, kshunt_lo);
        vshunt = mix(sel, vshunt_hi, vshunt_lo);

        // each tia's current into zt in parallel with its shunt, a node whose voltage is the linear drop,
        // so the simulator solves the shunt's equation with the rest of the circuit
        on0 = relu(gc - vshunt, shunt_width);
        on_signal = relu(gc - vshunt + V(shunt_signal, vss), shunt_width);
        on_replica = relu(gc - vshunt + V(shunt_replica, vss), shunt_width);
        I(shunt_signal, vss) <+ V(shunt_signal, vss)/zt - itia + 0.5*kshunt*(on_signal*on_signal - on0*on0);
        I(shunt_replica, vss) <+ V(shunt_replica, vss)/zt - iref - iinject + 0.5*kshunt*(on_replica*on_replica - on0*on0);

        // each tia's drop at dc, which folds back at a large current
        drop = -level(itia, -V(shunt_signal, vss), mix(sel, floor_hi, floor_lo),
            mix(sel, slope_hi, slope_lo), mix(sel, curve_hi, curve_lo), mix(sel, knee_hi, knee_lo));
        drop_ref = -level(iref + iinject, -V(shunt_replica, vss),
            mix(sel, floor_ref_hi, floor_ref_lo), mix(sel, slope_ref_hi, slope_ref_lo),
            mix(sel, curve_ref_hi, curve_ref_lo), mix(sel, knee_ref_hi, knee_ref_lo));

        // pole-zero pairs (1 + s tzero)/(1 + s tpole) on the tia's drop, a slow one and one
        // near the loop's crossover, each a gain k plus (1 - k) through a pole, with k = tzero/tpole
        I(slow, vss) <+ V(slow, vss) - drop + ddt(tpole_slow*V(slow, vss));
        vslow = tzero_slow/tpole_slow*drop + (1.0 - tzero_slow/tpole_slow)*V(slow, vss);
        I(fast, vss) <+ V(fast, vss) - vslow + ddt(tpole_fast*V(fast, vss));
        vfast = tzero_fast/tpole_fast*vslow + (1.0 - tzero_fast/tpole_fast)*V(fast, vss);

        // shunt-peaked load: c = tau/zt across zt in series with l = m zt tau, so m = l/(zt^2 c)
        ctank = tau/zt;
        lcoil = m*zt*tau;
        I(peak, vss) <+ -vfast/zt;
        I(peak, vss) <+ ddt(ctank*V(peak, vss));
        I(peak, coil) <+ V(peak, coil)/zt;
        V(inductor) <+ ddt(lcoil*I(inductor));

        // replica and its filter
        I(reference, vss) <+ -drop_ref/zt + V(reference, vss)/zt + ddt(tref1/zt*V(reference, vss));
        I(reference, vss) <+ white_noise(mix(sel, nref_hi, nref_lo), "replica");
        I(filtered, vss) <+ V(filtered, vss) - V(reference, vss) + ddt(tref2*V(filtered, vss));

        // tia_out - ref_out
        vtia = V(filtered, vss) - V(peak, vss) + offset;

        // post-amplifier poles, its limiting, buffer pole
        I(post1, vss) <+ V(post1, vss) - vtia + ddt(tpost1*V(post1, vss));
        I(post2, vss) <+ V(post2, vss) - V(post1, vss) + ddt(tpost2*V(post2, vss));
        vout = limit(apost*V(post2, vss) + vos, vosat);
        I(buffer, vss) <+ V(buffer, vss) - vout + ddt(tbuffer*V(buffer, vss));

        // outputs
        I(outp, vss) <+ (V(outp, vss) - vcm - 0.5*V(buffer, vss))/rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + 0.5*V(buffer, vss))/rout;
    end
endmodule
