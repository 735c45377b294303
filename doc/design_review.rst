Design review
=============

Before design work the plan was checked by working concrete cases through it by hand and with small numerical models on the kit's parameters. A second reading of the plan and the specification added case S1, and simulation of the first cut added S2. A reading of the benches added S3 and S4, the runs at the crossings of the corners added C1, the behavioural model added M1, F2 and F3, and the datasheet's overload curve added O1. A review of the landed design added V1 to V6, the second phase's review of the forward path added N1 and N2,, the review of the forward path as built added W2 to W4, and the reviews of the loop as built and of the gain-control plan added L1 to L7 and G1 to G5. Each finding is kept here with the run that now covers it. Figures in rows R1 to R8 and S2 come from the sign-off run of commit 3178e6c on the schematic, and those in S1, S3, S4 and C1 from the sign-off run of commit 835cac7, in which ``clevo_front`` is extracted, unless a row names another bench. M1, F2 and F3 give runs of ``signoff sim signoff/clevo.toml`` on the extracted front end, ``ac`` and ``loop`` at commit 98a8f71 and ``model`` at commit 8a69fb9 (the two differ only in the model's fit), with m written as L/(R²C).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - res_high_po moves by 0.83 to 1.17 over the corners, so a typical transimpedance 1 dB over the limit misses it at ff_cold.
     - blocks zt_high, zt_low
     - RF of 3.17 kOhm and 1.16 kOhm, loop gain of 22 dB or more. Typical ZT is 69.1 and 60.7 dBOhm.
     - ``ac`` at every corner: 67.75 and 59.16 dBOhm at ff_cold.
   * - R2
     - With the pFET load alone the loop gain is a ratio of two gm/ID values and the stage does not bias at ss_cold.
     - blocks zt_high, bw_high
     - Bleed source from the bias tree, degenerated active inductor, lvt cascode. The gain device is nfet_01v8_lvt, so the ladder sits at the plan's levels.
     - ``dcop`` prints the ladder, currents and headroom. ``loop`` prints the loop gain, 22.0 to 24.0 dB. The rows ``gain_headroom`` and ``cascode_headroom`` hold 159 and 319 mV at ss_cold.
   * - R3
     - An NMOS first stage has no tail headroom at a 0.6 V input level.
     - blocks eye_low, function at ss_cold
     - pfet_01v8_lvt pair with its tail to vdd, tails at L 1 from low-density references, stage-1 load as a resistor over a diode. The tail still keeps only 53 mV at ss_cold (S2).
     - ``dcop`` rows ``tail1_headroom`` and ``tail2_headroom`` (pending). ``eye`` at ss_cold, 0.91 UI or more over 10 samples. ``link`` at ss_cold, no errors.
   * - R4
     - A 500 MHz amplifier with m = 0.41 against an 850 fF input gives 34 to 42 deg of margin.
     - blocks pm_high, pm_low
     - The gain-node pole is far above the input pole (173 fF on the gain node). m is set per range by the margin, with Rg switched with RF. See ``doc/notes/tia_peaking.md``.
     - ``loop``: 68.8 and 65.1 deg at tt, 58.3 deg at worst (ss_cold). ``ac`` prints peaking, 0.98 dB at worst.
   * - R5
     - Without a photodiode the replica's input pole is 3.4 times higher and its margin about 28 deg.
     - blocks pm_replica_high, pm_replica_low
     - 600 fF MIM dummy on ``ref_in``, replica filter at about 50 MHz.
     - ``loop``: 81.2 deg at worst. The planted fault that moves the dummy to the replica output fails ``pm_replica_high`` at 28.1 deg. ``noise``: 101.6 nA.
   * - R6
     - Devices sized for speed give about 7.2 mV of offset at the TIA output, and the low-range eye tolerates about 10 mV.
     - blocks eye_low
     - Stage-1 load resistors enlarged for matching. The offset is 3.39 to 3.82 mV 1 sigma over the four corners against the 3.5 mV budget (pending). See ``doc/notes/offset.md``.
     - ``dcop`` with 10 samples at the four corners (row ``offset_sigma``). ``eye`` with 10 samples at the four corners: 0.875 UI at worst.
   * - R7
     - At 2 mApp nothing clamps ``in``, and recovery closes the overload eye.
     - stretch row overload_eye
     - Diode-connected nfet_01v8_lvt clamp across each RF.
     - ``overload`` at every corner: 0.655 UI at worst (ss_hot), ``in`` peaks at 1.38 V.
   * - R8
     - Eye runs could break the 30 minute aim of CI.
     - CI time
     - Faults aim at ``loop``. Eyes use a 2 ps maximum step. ``link`` decides one period per range.
     - First typical eye run: 23.5 CPU-seconds. Whole sign-off run: 2.4 minutes on 8 cores at commit 3178e6c (schematic). With the extracted front end, the ``model`` bench and the overload decisions, the spec check of ``signoff run signoff/clevo.toml`` took 572 s on 8 cores at commit 51c8fb0. The PRBS15 records run outside CI (``make eyes-model``, ``make sensitivity``). With the limiting amplifier, 100 offset samples and the ``limamp``, ``supply`` and ``psrr`` benches, the CI run of commit 0c00eff took 25 minutes on 8 cores, of which the spec check took 1025 s and the three faults 364 s, with other simulations on two of the cores for part of it. The CI run of commit d64504e, alone on the machine, took 21 minutes (spec check 834 s, faults 348 s). Once the limiting-amplifier bench found its offset by bisection instead of a 4000-point DC sweep, the CI run of commit f9d5fa9 took 12.5 minutes (spec check 645 s, faults 7 s).
   * - S1
     - The one configuration is of kind models, so no binding row is held on the extracted core, and a core that misses after extraction could be released.
     - blocks release
     - ``clevo_front`` is drawn, and its ``layout`` key in ``signoff/clevo.toml`` makes every row there run on its capacitance-only extraction with the schematic post-amplifier, buffer and bias. A second configuration of kind analog, ``signoff/clevo_front.toml``, holds DRC, LVS and the high-range bandwidth of the extracted front end alone.
     - ``signoff run signoff/clevo.toml``: every row met on the schematic is met on the extracted core, 955.5 MHz high-range bandwidth at worst (ss_hot). ``signoff run signoff/clevo_front.toml``: DRC clean in KLayout and Magic, LVS match, ``front_bw_high`` 955.5 MHz at worst. See ``doc/notes/front_layout.md``.
   * - S2
     - At ss_cold the TIA output (0.66 V) plus the stage-1 pair's VSG (0.76 V) leaves 0.2 V for the stage-1 tail on 1.62 V, so the plan's 150 mV of tail headroom cannot be reached by sizing.
     - budget only, channel rows met
     - The first stage is restructured (N1): pfet_01v8_lvt followers lift both inputs into nfet_01v8_lvt pairs with tails.
     - ``dcop`` rows ``tail1_headroom`` and ``tail2_headroom``: 497.7 and 519.6 mV at ss_cold (commit 7740ec1).
   * - S3
     - ``ac``, ``loop`` and ``noise`` drove ``range_hi`` from a fixed 1.8 V, so at ss_hot and ss_cold the pin sat 0.18 V above the 1.62 V supply, a level that no driver on the same supply can give.
     - bench fault, rows unaffected
     - The high level comes from ``{vdd}`` in every bench.
     - ``ac``, ``loop`` and ``noise`` at ss_hot and ss_cold on the schematic gave the same phase margins and noise as the run of commit 3178e6c (58.3 and 58.6 deg at ss_cold, 92.0 nA), since the range gates are fully on either way.
   * - S4
     - The estimated wire capacitors in ``ip/clevo_front.spice`` are ideal elements, on which LVS fails, and they would count the wiring twice beside the extraction.
     - blocks lvs
     - Removed once the cell was drawn. The extraction gives 654 fF of wiring capacitance, and the capacitance across the feedback resistor inside the clamp and the RF switches costs about 13% of the high-range bandwidth.
     - ``signoff run signoff/clevo_front.toml``, LVS match. ``doc/notes/front_layout.md`` compares every moved row.
   * - C1
     - At ff, 85 C and 1.62 V the stage-1 pair of ``clevo_postamp`` runs in triode (VSD − VDSAT of −106 mV), because the pfet_01v8_lvt threshold falls to 0.11 V while the diode-tracked load holds its drain up. Post-amplifier gain falls to 10 dB and the smallest decision margin to 49 mV, though the channel decides every bit and the low-range eye opens 0.760 UI at its worst sample (``make crossings`` on the drawn front end).
     - budget only, channel rows met
     - The first stage is restructured (N1), so the pfet pair is gone and every post-amplifier device has a headroom row at ss_cold and at ff, 85 C, 1.62 V.
     - Row ``pair1_headroom_ff_hot`` (ff_cold at 85 C and 1.62 V): 1044.7 mV, and the least post-amplifier figure there is the first tail's 103.8 mV (commit 7740ec1). ``dcop``, ``postamp`` and ``limamp`` at the eight crossings are recorded in ``doc/notes/crossings.md``.
   * - M1
     - At ff_cold the high range's channel response lies between −2.5 and −2.9 dB from 700 MHz to 1.1 GHz, so 0.15 dB of model error moves its −3 dB frequency by 5%. A fit of the transfer alone, within 0.5% rms, missed the bandwidth by 5.0%.
     - blocks model_bw_high
     - The fit ends with all poles and zeros fitted again on the TIA and channel transfers together, with the channel's magnitude weighted five times between 0.5 and 1.5 times its −3 dB frequency. See ``doc/notes/model.md``.
     - ``model`` at the four corners: 1.47% at worst (ff_cold, high range), 0.49% at worst in the low range.
   * - F2
     - The feedback switch's gates on the wrong decode phase give the high range the low range's RF and the low range the high range's, each with its own Rg.
     - planted circuit fault
     - ``tests/faults/rf_switch_on_wrong_phase.patch`` patches ``ip/clevo_tia.spice`` and ``layout/clevo_front.py`` alike (LVS matches on the patched copy), with ``fails = "spec:zt_high"``.
     - ``ac`` under the fault at tt: zt_high 60.72 dBOhm, bw_low 782.9 MHz. ``model`` at tt, clean then under the fault. High range: zt 2881.9 then 1086.9 Ohm, m 1.380 then 1.706, tau 117.9 then 77.1 ps, channel bandwidth 1092.3 then 1764.2 MHz (transistors 1091.2 then 1759.8). Low range: zt 1086.9 then 2881.9 Ohm, m 1.324 then 0.942, tau 79.9 then 125.1 ps, channel bandwidth 1625.8 then 674.2 MHz (transistors 1622.5 then 676.1).
   * - F3
     - The Rg switch's gates on the wrong decode phase give each range the other's peaking. The high-range bandwidth at the TIA falls to 754 MHz at ss_hot and 701 MHz at ff_cold, and pm_low to 50.1 deg at ss_cold, but every locked row stays met.
     - no row fails
     - None in the circuit, which is correct. A planted fault must turn a met row into a missed one, so this slip is not a ``[[fault]]`` entry, and F2 stands as the second circuit fault. The slip shows in the model's fitted m, which the ``model`` bench prints.
     - ``ac`` and ``loop`` at ss_hot, ff_cold, ss_cold and tt on a patched copy (LVS matches). ``model`` at tt: high range m 0.942, channel bandwidth 674.1 MHz (transistors 676.1), low range m 1.706, 1764.1 MHz (transistors 1759.6).
   * - O1
     - At 2 mApp the TIA's output folds back. Above about 0.5 mA the clamp carries the current, the gain device needs more VGS, ``in`` rises faster than the clamp's drop, and ``tia_out`` climbs again (0.147 V at 0.5 mA, 0.199 V at 2 mA, 0.262 V at 3 mA in the dc sweep of the ``model`` bench, high range, tt). With ``ref_in`` at the pattern mean of 1 mA a one therefore settles above the replica output, and the differential output of a one sits near −50 mV. The eye row is measured at zero crossings that only the overshoot at the start of a run of ones makes, so it passes (0.641 UI at ss_hot) on a waveform whose every bit decides as a zero.
     - stretch rows overload_eye and overload_function
     - None yet. A clamp that is monotonic to 2 mA (one that takes the excess photocurrent past the gain device) or a slicing level taken from the output's mid-level (the offset-cancellation loop of later work) changes the drawn front end, and waits for the next change to it. The datasheet states the failure beside the row.
     - ``overload`` decides the same waveform at zero (``clevo.decide``) and prints ``bit_errors``, held by the project's stretch row ``overload_function``: 64 errors in 127 bits at tt (``signoff sim signoff/clevo.toml overload --corner tt``, commit fca4910). ``make overload-plot`` draws the ss_hot eye (``doc/eye_overload_ss_hot.png``).
   * - V1
     - The README's first command stopped on a fresh clone at ``spice.osdi: there is no file build/model/clevo.osdi``, because ``signoff/clevo.toml`` loads the compiled model and the drawn front end for every bench, and the plot and sim targets built neither.
     - blocks a newcomer's first run
     - Every target that simulates depends on ``gds`` and ``model``. ``.ci/run`` runs the README's first command on its clean checkout before ``make test`` builds anything.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - V2
     - ``make datasheet`` failed as the README listed it (``--run must name the sign-off run``).
     - documentation
     - ``RUN`` and ``FRONT_RUN`` default to the sign-off runs of the checked-out commit, and without git the target names both variables. The README lists the targets that take minutes.
     - ``make datasheet`` after ``signoff run`` of both configurations.
   * - V3
     - ``clevo.eye`` passed an eye made of overshoot crossings alone, 0.743 UI at tt on the 2 mApp waveform whose every bit decides as a zero.
     - stretch row overload_eye read as met
     - The eye script needs the PRBS order, checks the zero crossings against the pattern's 64 transitions UI by UI, fails when they differ, and prints the inner eye height at the best phase.
     - ``tests/test_eye.py``, with the overload shape as a case that must fail. ``overload`` now fails its eye at every corner (62, 64, 60 and 30 crossings, 64 of 127 bit boundaries wrong at tt, ss_hot, ss_cold and ff_cold, commit 7740ec1), so ``overload_eye`` and ``overload_function`` read as not measured, both stretch rows.
   * - V4
     - ``benches/dcop.sp`` restated the TIA's device sizes in shadow copies that nothing checked, and under mismatch they draw their own samples.
     - budget rows could read the wrong device
     - ``tests/test_dcop_shadows.py`` compares every shadow's model and sizes with ``ip/clevo_tia.spice`` and fails on a difference. The headroom rows run without mismatch samples, and the offset row uses node voltages only.
     - ``make test``, with changed sizes, a changed model and a missing shadow as cases that must fail.
   * - V5
     - ``offset_sigma`` took 10 samples, whose 90% interval (0.73 to 1.64 times the figure) could not tell 4.17 mV from the 3.5 mV budget.
     - budget row undecided
     - 100 samples (0.90 to 1.13 times the figure).
     - ``dcop`` at the four corners: 4.08 to 4.27 mV, every interval above the budget (pending, ``doc/notes/offset.md``).
   * - V6
     - No bench measured supply rejection, and the replica's 55 MHz filter stops tracking the TIA's supply ripple above its corner.
     - project rows psrr_*
     - ``benches/psrr.sp`` puts ripple on ``vdd`` and prints its ratio to ``outp − outn`` at 10 MHz, 300 MHz and at worst from 1 MHz to 1 GHz in both ranges. Every figure misses its 20 dB row: the TIA difference is amplified by the post-amplifier and the limiting amplifier.
     - ``psrr`` at the four corners (pending, ``doc/notes/psrr.md``).
   * - N1
     - A pseudo-differential common-source first stage biased from ``tia_out`` loses about three quarters of its current as the inputs fall 79 mV at a 50 uApp mean, and the first phase's pfet pair had 52 mV of tail headroom at ss_cold and ran in triode at ff, 85 C, 1.62 V.
     - blocks the post-amplifier budgets
     - pfet_01v8_lvt source followers at 0.36 uA/um (L 0.5) lift both inputs into two nfet_01v8_lvt pairs with tails and res_high_po loads to vdd, each follower bypassed by 4 pF so its pole does not limit the stage. The pfet pairs with pFET output followers of the plan's other structure would put about 125 um of gate on the TIA output at a gm/ID near 10 (an estimated 250 to 400 fF), so they were not built. See ``doc/notes/postamp_headroom.md``.
     - ``dcop``: every post-amplifier device 177 mV or more at ss_cold and 103.8 mV or more at ff, 85 C, 1.62 V, gain shift 0.05 dB from zero light to the 25 uA mean. ``postamp``: 21.1 dB and 2560 MHz at worst with the limiting amplifier as load (commit 7740ec1).
   * - N2
     - Three or four limiting stages of 2.5 GHz each give the block 1.1 to 1.3 GHz and take the channel's bandwidth below the TIA's.
     - blocks limamp_bw and the channel bandwidth
     - Three nfet_01v8_lvt stages of about 10 dB and a limiter stage of about 4 dB, each pair's gate-drain capacitance cancelled by cross-coupled MIM capacitors of about 3.1 fF, which raise the block from 1.56 GHz to 2.43 GHz at ss_hot. See ``doc/notes/limamp_first_cut.md``.
     - ``limamp``: 32.0 dB and 2432 MHz at worst (ss_hot for bandwidth), limited swing 443 to 660 mVpp. ``eye``: 0.934 UI at the worst of 40 samples (CI run of commit 0c00eff). The planted fault ``tests/faults/limamp_neutralization_crossed.patch`` (stage 2's capacitors on the opposite drains) fails ``limamp_bw``.
   * - W2
     - The six supply-rejection rows took the ratio of the supply ripple to ``outp − outn`` and asked for 20 dB, and all missed by 35 dB or more (−55.6 dB at worst, ss_cold). That ratio counts the 43 to 65 dB of gain after the TIA against the channel, although the same gain acts on the signal, and in limiting a small-signal ratio at the outputs has no meaning. The decision sees the ripple as an error against the photocurrent, so the input-referred ripple current is the figure.
     - rows that measured the wrong figure
     - The rows take the ripple at ``outp − outn`` divided by the channel's transimpedance at the same frequency, from an AC run from ``vdd`` and one from the photocurrent in the same deck, 100 uA/V or less at 10 MHz, at 300 MHz and at the worst from 1 MHz to 1 GHz, both ranges, every corner. The rejection at the TIA outputs stays printed. The worst rows miss at 1 GHz, because the replica filter takes the supply ripple off ``ref_out`` while ``tia_out`` keeps it, and the post-amplifier and limiting amplifier add none. See ``doc/notes/psrr.md``.
     - ``psrr`` at the four corners (commit 5149f96): 12.3 and 68.2 uA/V at worst at 10 MHz and 300 MHz in the high range, 24.1 and 39.1 uA/V in the low range, all met. The worst rows read 189.6 uA/V (high) and 224.6 uA/V (low), both at ss_hot and 1 GHz (pending).
   * - W3
     - With the post-amplifier's bypass capacitors shrunk, the rejection at the TIA outputs at 10 MHz rose by about 6 dB, because the reference follower and its 4 pF bypass hang on the replica filter's 5 kOhm and 580 fF.
     - supply rejection
     - Not built. The reference follower fed through an ideal unity buffer from ``ref_out``, an upper bound for a low-impedance drive, lowers the 10 MHz figure from 8.4 to 4.6 uA/V in the high range at tt, but raises the worst from 135.2 to 157.6 uA/V in the high range and from 153.7 to 169.8 uA/V in the low range, because above the filter's corner the ripple that the bypass puts on ``ref_out`` is the only supply ripple left on the reference, where it partly cancels that of ``tia_out``. The worst rows need a change to the front end, proposed in ``doc/notes/psrr.md``.
     - Probe decks on a schematic copy of the front end at tt and ss_hot, outside the project's benches (``doc/notes/psrr.md``). ``psrr`` writes the ripple at each stage and on ``tia_out``, ``ref_out`` and ``ref_raw`` to ``trace_high.txt`` and ``trace_low.txt``.
   * - W4
     - The block benches read other figures than their rows name. The swing rows took max − min, with 12 to 13% of edge overshoot. ``postamp`` and ``limamp`` drove the reference side through 100 Ohm rather than the replica filter, and both sides at once. ``buffer`` ran at vdd − 0.45 V while the limiting amplifier's outputs sit 0.25 to 0.34 V below vdd.
     - rows met on the wrong quantity
     - ``postamp`` and ``limamp`` find the TIA output levels from a copy of the front end in each range, and drive the signal side from a source at those levels behind 55 Ohm and the reference side through a res_high_po and MIM copy of the replica filter, the signal side alone moving. 20 uApp swings from zero light to 20 uA against the replica at the 10 uA level. 2 mApp swings from zero light to 2 mA against the midpoint of those two levels. The swing rows read the mean over the last 20% of each bit, both polarities, and print the overshoot. New rows ``limamp_swing_small_high`` and ``limamp_swing_large_low`` cover the other range. ``buffer`` runs at the output level of a limiting amplifier in the same deck.
     - ``limamp``, ``postamp`` and ``buffer`` at the four corners (commit 5149f96). Settled swing 438.8 to 583.5 mVpp over the four swing rows (ff_cold lowest, ss_hot highest), overshoot 12.8 to 14.7%. ``postamp``: 21.14 dB and 2553 MHz at worst. At 2 mApp the first tail keeps 61.1 mV at ss_hot, and at ff, 85 C, 1.62 V it reads −49.4 mV, where the gain is 16.95 dB (``signoff sim signoff/clevo.toml postamp --corner ff_cold --at temp=85 --at vdd=1.62``, commit a68fcbb, no row at that crossing). ``buffer``: 4998 MHz at ss_hot at an input 0.339 V below vdd.
   * - P1
     - Low range, ff_cold, 10 uApp, loop on. An offset budget referred to the input through the small-signal gain allows 39 mV at the sense point, and in limiting the loop nulls the mean of a ±V_L waveform, so that offset widens every run of ones by 0.37 UI.
     - decisions at every sample
     - The residual offset is budgeted against the limited swing: 4.6 mV or less at ``outp − outn`` at each of 100 samples, about 0.046 UI of duty-cycle shift at 400 mVpp. The integrator's pair (pfet_01v8_lvt 16/20) and its cascoded load (16/10) are sized for it, and the fast mode's window sits at nine tenths of its tail so that its own offset does not hold the fast tail on near balance (``doc/notes/dcoc.md``).
     - ``dcoc_offset`` at 100 samples at every corner, printing the implied duty-cycle shift; ``range_mismatch`` (row ``range_offset``), the low-range 10 uApp case at 10 samples at ff_cold.
   * - P2
     - ``powerup`` with the loop on and ``ref_in`` open needs about 10 us to settle, against the 2 us start-up row.
     - locked row startup
     - ``powerup`` (rows ``startup`` and ``power``) runs with ``dcoc_en`` = 0 and the bench's reference, which is what it measures. The loop's start has its own bench, and loop-on transients start from the loop's operating point.
     - ``powerup`` with the loop off; ``dcoc_start``.
   * - P3
     - In limiting the integrator's input is capped at V_L, so acquisition after a step of the mean, a range change at 2 mApp or an enable after wind-up takes 0.1 to 1 ms or more.
     - loop acquisition
     - The integrator is held in reset while ``dcoc_en`` = 0 and until the bias tree is up, and a fast mode adds a second pair whose tail is 49 times the tracking tail, so the integrator slews 50 times faster. Acquisition is recorded on the model, which carries the loop; the transistors show the direction and initial rate from an off-balance start.
     - ``make acquisition`` at commit 3f06f00 (``doc/notes/acquisition.md``): only the range change at 10 uApp at the largest gain is acquired within 1 ms, so the budget is pending as ``dcoc_acquisition``. ``dcoc_start``: 0.29 uA or more toward balance within 1 us at every corner (CI run of commit 5841e3b).
   * - P4
     - ``noise`` with the loop on: a source that reaches 1.1 mA within the 0.78 V left at ss_cold needs little degeneration and adds 10 to 12% of noise, and the replica folds back above 0.5 mA, where the loop's sign reverses.
     - noise row with the loop on, loop sign
     - Injection limited to the ones' level of 2 mApp by a clamp switched with the range (0.33 mA per pfet_01v8_lvt unit, two units in the low range), each unit degenerated by 1.7 kOhm, and a 34.5 uA offset sink. The replica's fold and the null's bound come from a DC sweep at the corners and the crossing of ff, 85 C, 1.62 V (``doc/notes/dcoc.md``).
     - ``noise`` prints the loop-on figure, held by rows ``noise_loop`` and ``noise_loop_rise`` (10% or less over the loop-off figure).
   * - P5
     - The planted fault that swaps the loop's sense inputs has the same DC solution and the same ``.ac`` corner, so ``dcoc_offset`` and ``dcoc_ac`` pass it.
     - planted fault
     - A loop-gain probe (Tian's) where the block's output joins ``ref_in`` prints the phase margin with the sign of the loop gain taken in, held at 60 deg or more.
     - ``dcoc_loop`` and the fault ``tests/faults/dcoc_sense_swapped.patch``, aimed at it.
   * - W1
     - Post-amplifier at ff, 85 C, 1.62 V with its input common mode swept: the first tail leaves saturation below about 0.42 V, and with the loop closed at 2 mApp both inputs sit in that region.
     - overload decisions, loop gain at overload
     - None in this change. The loop's 2 mApp operating point prints the post-amplifier's input level and the first tail's VDS − VDSAT; their row and the widened window come with gain control in both TIAs.
     - ``range`` at 2 mApp prints ``*_postamp_input_v``, ``*_tail1_headroom_mv`` and ``*_tail1_headroom_least_mv`` at every corner (``doc/notes/range.md``).
   * - W5
     - The gain after the TIA spreads 13:1 over the corners, about 45:1 with both ranges, so an integrator sized for 100 kHz at the largest gain gives a few kHz at the smallest, and the limiting amplifier's own offset puts the output at its limit before the loop acts.
     - loop corner and acquisition
     - Corner held at 100 kHz or less at the largest gain and printed at the smallest; the injection's degeneration halves with the second unit in the low range, which narrows the spread; acquisition recorded at the largest and smallest gain; ``dcoc_start`` starts from a limited output.
     - ``dcoc_ac`` at every corner, in both ranges, at zero light and at a 25 uA mean; acquisition records; ``dcoc_start``.
   * - D1
     - With the integrator sized for 100 kHz at the largest gain, a limited output ramps the injected current at about 30 nA/us, and bringing the threshold inside the signal after a fade or a range change takes 4 to 45 ms.
     - loop acquisition, 1 ms
     - A fast mode with 50 times the tracking slew while a window on the sensed difference finds no transitions (either side's mean share of a detector tail above nine tenths), and for about 0.2 ms after an enable, after the bias tree comes up and after each range edge.
     - Acquisition records on the model at the largest and smallest loop gain (not met, pending as ``dcoc_acquisition``). With the fast tail in the tracking pair the fast loop had −37 deg of margin at ss_cold, so the fast mode has its own pair, which near balance is only about 19.5 times the tracking rate (pending as ``dcoc_fast_mode``).
   * - D2
     - Sensing ahead of the limiting amplifier leaves its 6.1 mV σ offset uncancelled, about 98 of 100 samples above the residual-offset row.
     - residual-offset row
     - The loop senses at ``outp − outn`` through 25 kOhm res_high_po resistors; the fast mode's window uses the same sense nodes.
     - ``dcoc_offset`` at 100 samples.
   * - D3
     - The model had a linear TIA with tanh on the difference, no fold-back, no offset and no reset, so its acquisition records proved nothing.
     - acquisition records
     - The model carries both TIAs' large-signal DC transfer fitted at each corner, an offset parameter, the ``dcoc_en`` pin with the integrator's reset, clamp and fast mode, and starts its power-up record from reset.
     - ``model`` rows on the 2 mA levels and the loop's corner; acquisition records.
   * - D4
     - At 2 mApp with an ideal extinction ratio the duty null sits near the ones' level, above the plan's first clamp, and the post-amplifier's inputs fall into the region of W1.
     - 2 mApp decisions, wind-up, W1
     - With gain control the clamp acts on a sixteenth of the net injected current, near 1.7 mA at tt, above the 9 dB balance and below any fold of the controlled replica, from the replica sweep at the corners and the crossing. The ``overload`` search runs between P0 and P1 and only where the start misses 4.6 mV.
     - ``overload`` at 2 mApp; the replica sweep with gain control in ``doc/notes/dcoc.md``.
   * - D5
     - After a range change at 10 uApp the stored correction leaves 0.62 or −1.65 times the offset, outside a 10 uApp signal on the worst samples.
     - link lost after a range change on a few percent of dies
     - The fast mode also runs for a fixed time after each range edge. On the transistors a link through a range change with the loop on failed (60 errors at tt on the first cut), since re-acquiring takes far longer than a transient (``doc/notes/range.md``).
     - Acquisition records with a range change at 10 uApp and an 11 mV offset: acquired in 157.6 us at the largest loop gain, every bit wrong after 1 ms at the smallest (pending as ``dcoc_acquisition``).
   * - D6
     - At a 9 dB extinction ratio the high-range TIA's fold-back puts the ones above the zeros, and the loop locks to inverted data.
     - overload at any real extinction ratio
     - Gain control in both TIAs keeps each transfer monotonic from P0 to P1 with the control frozen at the mean's value (G3).
     - ``overload`` at 2 mApp, ideal and 9 dB, both ranges; ``transfer``.
   * - L1
     - Reset held ``vint`` at a copy of the driver at 1 uA, 0.22 V below the level where the net injected current is zero, so an enable at zero light spent up to about 1 ms before any current flowed.
     - acquisition after every enable and power-up
     - Reset now settles ``vint`` in a replica of the driver, a quarter of each injection unit and a quarter of the sink, whose drain a small servo holds at the level of ``inject``, so the replica's net current is zero there (``doc/notes/dcoc.md``).
     - ``dcoc_null`` prints the net current at the reset level, row ``dcoc_reset`` (1 uA or less); ``dcoc_start`` starts from reset with ``dcoc_en`` rising at 25 uA of DC light.
   * - L2
     - The model's injection, timer, window delay and fast rate differ from the block's, so its acquisition records cannot show the budget.
     - acquisition records unsupported
     - Open: the model's loop is fitted to the block's large-signal behaviour in the acquisition work that follows. The datasheet no longer states a re-acquisition time.
     - Pending as ``dcoc_acquisition``.
   * - L3
     - In limiting the loop's gain near balance falls about 275 times at 10 uApp, so a fixed-time fast mode stops before the threshold reaches the centre of the eye.
     - acquisition at every signal level
     - Open: an error that does not collapse in limiting and a coarse slew are the acquisition work that follows.
     - Pending as ``dcoc_acquisition`` and ``dcoc_fast_mode``.
   * - L4
     - ``dcoc_loop`` ran at zero light only, while the loop gain and the injection's gm grow with DC light, and the fast mode had no bench.
     - fast-mode ringing under steady light
     - ``dcoc_loop`` runs at zero light, the 25 uA mean and the 1.3 mA balance in both ranges, in tracking and with the fast tail held on by a bench source on ``fast_b``; the fast tail is 32 fingers.
     - Rows ``dcoc_loop`` (60 deg or more) and ``dcoc_loop_fast`` (45 deg or more) at every corner.
   * - L5
     - The clean-clone CI run took 39 min 57 s and 287 CPU-minutes on 8 cores, past a 2-core machine's 120 minutes.
     - every later landing
     - Both offsets in one deck per sample with the loop-off null read from the loop-on operating point, the eye from a 24-bit lead-in at a 6 ps step, the link after a lead-in, each 2 mApp case once with a search only where the mean misses 4.6 mV, and ``transfer`` as a slow ramp (``doc/notes/ci_time.md``).
     - ``time`` of ``.ci/run`` in the README.
   * - L6
     - An unguarded measure in ``dcoc_ac``, a 1 um finger in the bias chain, and notes that gave the integrator and timer capacitances as drawn rather than as measured.
     - figures that may mislead
     - ``dcoc_ac`` prints 1e6 kHz where no crossing exists, which fails its row; the chain is in 2 um fingers; the integrator measures 65.0 pF at the reset level and 83.8 pF at the null, and the timer 0.22 to 0.65 pF (tt). The residual offset gets a row at ff, 85 C, 1.62 V.
     - ``dcoc_ac``; ``dcoc_caps``; row ``dcoc_offset_ff_hot`` at 100 samples.
   * - L7
     - Power-up with ``dcoc_en`` high: the integrator's reset ends when ``vbn`` is up, before its level has settled, so the outputs stay limited until the loop slews to balance.
     - 1 ms acquisition
     - Open, with the acquisition work.
     - Pending as ``dcoc_acquisition``.
   * - G1
     - A linear fast mode cannot slew 1.3 mA within 0.5 ms and stay stable.
     - every 2 mApp event
     - Open: a coarse slew current keyed on a static output is the acquisition work that follows.
     - Pending as ``dcoc_fast_mode``.
   * - G2
     - A gain control that regulates the replica's level is a loop of its own between the offset loop's corners and the replica filter.
     - every 2 mApp event
     - The control is fed forward from an eighth-size copy of every injection unit less a copy of the sink, folded to a sixteenth into a follower that sets ``gc`` above ``ref_in``; ``gc`` is held at vss while the loop is inactive, so the mode with the loop off has no gain control (``doc/notes/gain_control.md``).
     - ``transfer`` (row ``transfer_follow``); ``overload``.
   * - G3
     - Gain control specified on the wrong curve: the data sweeps the TIA from P0 to P1 at a fixed control.
     - levels from 160 uApp to 2 mApp, and 9 dB
     - Each TIA's transfer is checked with ``gc`` frozen at the control of each mean from 50 uA to 1.3 mA, and with the control following the injection below the balance; 500 uApp joins ``range`` at both extinction ratios.
     - ``transfer`` rows ``transfer_rise_*``, ``transfer_window``, ``transfer_shunt_share``, ``transfer_follow`` at every corner and the crossing; ``range_medium``.
   * - G4
     - A fast mode held by a duty window whose detector mismatch is the size of its band can hold the null off centre.
     - residual offset with data on the worst samples
     - Open: the choice of the error that holds the fast mode is the acquisition work that follows.
     - Pending as ``dcoc_acquisition``.
   * - G5
     - The 2 mApp start from the operating point at the mean is not the settled state where compression moves the duty null, and the 9 dB mean was above the injection's range.
     - 2 mApp rows judged on a wrong state
     - Every ``range`` and ``overload`` case prints the mean of ``outp − outn`` over the decided period and searches the held current between P0 and P1 when it exceeds 4.6 mV; the injection reaches about 1.45 to 1.82 mA with a five-unit bank.
     - ``overload`` and ``range``, which print ``*_start_mean_mv`` and ``*_searched``.
