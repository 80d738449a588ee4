Design review
=============

The plan was reviewed against the requirements alone, and each finding below is a failing case worked
through the plan's own numbers with small linearised loop calculations. A second reading of the plan added
three more cases (S1 to S3). Each row gives the failing case, the fix that went into the design, and the test
or run that covers it now. Where that test belongs to a part not built yet, the row says so, and the part is
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search ends on a band the loop cannot reach. At tt, code 16 sits at 3.961 GHz; with 0.2 us
       windows one DIV count is 160 MHz, so the search keeps code 16 in 76 % of start phases and lock never
       comes.
     - serious
     - Windows count 2 GHz clocks through the Johnson state of ``div16_tspc`` (2/Tw resolution), five
       windows of 0.5 us, then the nearer of the last two codes. A band hop when the fine code saturates in
       acquisition, and failure when a search or hop would pass an end code.
     - ``bandcnt`` unit test (Johnson sequence one clock a REF cycle fast and slow), and the ``logic`` bench's
       cold starts around the model: every 1 MHz across one coarse step with eight DIV start phases at tt, ss
       and ff (576 runs) all lock in the right band within 20 us, and the 150 MHz reference reports failure.
   * - 2
     - An 8-bit fine bank cannot meet both the fine step and the fine span: span over step falls to 1.40 at
       ss, and raising the LSB to hold 1.5 puts the ff top-band step at 246 to 255 kHz.
     - serious
     - 9-bit fine bank, about 140 kHz an LSB at the tt top band.
     - ``dco`` bench over every band at tt, ss and ff (rows band_low to oxide_stress).
   * - 3
     - Tracking gear peaks above 1 dB (alpha = 1/512 with beta = 1/8 puts the integral zero at 311 kHz), and
       a beta table keyed by band makes ss worse.
     - serious
     - alpha = beta/256, no band table, beta set by the autocorrelation servo.
     - The ``model`` bench's tracking_bw and peaking rows at tt, ss and ff, in the band each corner's fit
       selects. The runs with sigma_e forced to 0.25 and 0.7 ps and the test of K_F across bands are not done
       (pending).
   * - 4
     - Pull-in after the search takes 8 to 11.9 us against a 5 us budget.
     - serious
     - The Johnson count leaves at most 16 MHz; acquisition uses beta = 32 and alpha = 2.
     - The ``model`` bench's cold_lock row (the RTL closed around the fitted model from reset) at tt, ss and
       ff, and the ``logic`` bench's cold-start sweep.
   * - 5
     - Filter output and delta-sigma wrap at the fine-code ends: a 32 MHz kick in acquisition, a 74 ps hit in
       tracking.
     - serious
     - ``I`` and ``y`` saturate at 0 and 2^9 - 2^-F, and saturation is reported.
     - ``tests/rtl`` saturation cases near fine codes 2, 480 and 510.95 in both gears. The review's bound of
       β + 1 LSB on one code step cannot hold, because a sign change moves y by 2β + α, so the bench checks
       2β + α + 2 LSB and that the code never wraps. A copy of ``dlf`` without the top clamp fails it. The
       ``logic`` bench's end-code cases start in gear 0 and gear 3, and the planted wrap fault
       (``signoff/faults/logic_wrap.patch``) fails them.
   * - 6
     - Two equal tanks with plain parallel coupling oscillate with either sequence, and noise chooses. With Q
       leading, every lane's phase detector flips sign.
     - serious
     - A phase shift near atan(m) in the coupling path, a sequence detector giving ``qlag``, and a tail
       restart when Q leads.
     - Coupling network in ``core`` (about 35° of lag) and the ``qlag`` detector in ``pll.spice``. Runs outside
       CI of the DCO from rest at tt, ss and ff settled with Q lagging, and a kick toward Q leading returned to Q
       lagging within 15 ns. The ``iq`` bench starts every sample from rest and kicks the odd seeds toward Q
       leading: all 50 wrong-kicked samples of its five-corner runs with the third buffer returned to Q
       lagging. The ``qlag`` bench's row qlag_sequence reads the detector with Q lagging and leading at tt,
       ss, ff and ss_cold, and the iq bench prints qlag's levels in every sample.
   * - 7
     - The bias block has too few outputs for the DAC, divider, four buffers, two comparators and the
       threshold.
     - moderate
     - One mirrored output for each consumer, and ``vref``.
     - ``cgm_bias`` ports, loaded by their real consumers in the transistor loop deck.
   * - 8
     - CI runs past 30 minutes, and a transistor run that shows lock over 1.5 us takes 27 to 107 minutes a
       corner.
     - moderate
     - Lock window set by register (32 cycles in the transistor run). The milliseconds a step are measured on
       a 20 ns slice before the run's length is chosen.
     - The ``loop`` bench prints ``ms_per_step`` and ``sim_us_per_min`` from its slice: about 13 to 16 ms a
       step and 0.012 to 0.023 µs a minute, so the 720-cycle settling run would take 4 to 8 hours a corner on
       transistors and the two runs that the specification allows stand in. ``.ci/run`` prints its wall time,
       and the ``loop`` and ``dco`` benches print their own CPU minutes (``cpu_min``). The whole of CI is still
       over its CPU aim (pending).
   * - S1
     - The autocorrelation servo reads the mix of white and accumulated noise, not the loop gain alone. With
       0.5 ps rms of white reference jitter it pulls the bandwidth to about 0.5 MHz, where a fixed beta would
       give 1.1 MHz.
     - serious
     - The servo is replaced by the background gain calibration (R12 below), which correlates e with a
       pseudo-random sequence of plus or minus beta/4 added to the filter output.
     - The project's rows tracking_bw_refjitter and peaking_refjitter (``model`` bench, 0.5 ps rms of white
       reference jitter, 0.4 ms of calibration), and the ``logic`` bench's reference-jitter cases on the RTL.
   * - S2
     - Ordinary overshoot in acquisition saturates the fine code and triggers a hop out of the right band,
       because nothing aligns DIV to REF before acquisition.
     - serious
     - The divider's reset is released on a REF edge when acquisition starts, and a hop needs ``bandcnt`` to
       confirm that the saturated frequency is still short of the target.
     - Divider reset released synchronously in ``seq``. ``tests/rtl/tb_logic.sv`` cases hop and
       hop_overshoot, and the ``logic`` bench's overshoot cases near fine codes 11 and 500 at tt, ss and ff,
       where every hop agrees with ``bandcnt`` and the loop locks in the right band.
   * - S3
     - A DIV count and the Johnson state captured apart can be 16 clocks (64 MHz in 0.5 us) wrong, so the
       search keeps the wrong half.
     - serious
     - No DIV counter. ``bandcnt`` takes the modulo-16 difference of successive synchronised Johnson states
       each REF cycle and accumulates its deviation from 16.
     - ``bandcnt`` unit test.

Review after the first loop
---------------------------

The first loop was then read as a netlist, and each block was run alone at one corner. A reading of the revised
plan and a trial of the top-biased core at ss and ff added R15 to R22. The figures in the last column name the
bench that gives them. All are from transistor schematics with estimated wire loads, or from the model where
the column says so. Unless a row names another run, they come from the clean-clone CI run at commit 8b00d95.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fine varactors with the bit low saw vdd plus the swing across their oxide (1.89 V at tt).
     - serious
     - PMOS tail sources at the coil centre taps, NMOS pairs with their sources at ground, so the tanks sit
       near 0.5 V.
     - oxide_stress in the ``dco`` bench at the highest tail code that trim selects, every DCO device, gate to
       source, drain and bulk: 1.20, 1.14 and 1.26 V at tt, ss and ff.
   * - R2
     - The loop bench's start left most internal nodes at 0 V under ``uic``, and the bias node then drifted for
       50 ns.
     - serious
     - Every run starts from its own deck's operating point with the ``.ic`` lines held, and the tanks are
       kicked by a short current burst.
     - The ``loop`` bench prints the DCO's drift over the check pair's first DIV period: -4.24, -2.36 and
       -5.42 fine LSB at tt, ss and ff on the extracted banks (CI run at 6d906a8). Above one LSB at every
       corner, so the swing's slow settling stays open (pending).
   * - R3
     - The DCO barely started at ss, and the trim target was out of reach there.
     - serious
     - Top-biased cores, a 35 to 150 uA DAC, and a target of 0.30 to 0.35 V of swing.
     - The ``dco`` bench's trim search ends inside the code range (codes 4, 7 and 1 at tt, ss and ff), and the
       DCO starts at ss 125 C in the lowest band from a 20 uA kick at the lowest code trim selects. Its
       small-signal loop gain there is 1.03 at ss, short of the aim of 2 (pending). ``make crossings`` started the
       DCO at all four range crossings with loop gains of 1.03 to 1.39.
   * - R4
     - The coil halves had no mutual coupling, so the centre tap saw 0.375 nH of common-mode inductance.
     - moderate
     - ``K`` of 0.5 between the halves, 1.5 nH differential.
     - ``coil.spice``, in every ``dco``, ``loop`` and ``iq`` run.
   * - R5
     - The ``dco`` bench used an ideal tail current and capacitors in place of the next stages.
     - moderate
     - The bench uses ``cgm_bias`` and ``tail_dac``, with ``div2_cml`` and its dummy, ``peak_det`` with
       ``amp_cmp``, and the four ``clkbuf`` with their samplers and routes as tank loads.
     - ``dco`` bench.
   * - R6
     - The behavioural settling run started from a frequency the transistor deck never runs at, because
       trapezoidal integration pulls the DCO down by (omega h)^2/12 and the fit runs took a different step.
     - serious
     - The fit comes from runs of the same deck with the same maximum step, and the divider delay from its own
       run at the corner. Every frequency run prints its points a cycle.
     - ``loop`` bench, whose fit runs on the check deck itself: the pair's frequency error is -0.22, 0.00 and
       -0.24 fine LSB at tt, ss and ff. ``model`` bench, with every frequency at 50 steps a cycle.
   * - R7
     - The ten-cycle transistor check passed with the DCO gain reversed.
     - serious
     - A pair of runs with REF about 15 ps either side of the decision point in gear 1 (beta = 16). The slope of
       the error difference against the code difference must equal K_F T_REF / f0 within 25 %.
     - ``loop`` bench: slopes of 1.133, 1.019 and 1.116 times K_F T_REF / f0 at tt, ss and ff, first
       corrections of +16.5 and -16.5 LSB, 32 tank cycles in every DIV period. The tests of ``phase_slope`` in
       ``tests/test_measure.py`` fail on a gain off by 2 and on a swapped sign.
   * - R8
     - A whole-deck settling run with lock held does not fit in 30 minutes a corner.
     - moderate
     - The behavioural settling run and the transistor pair stand in, and model_match compares the model with
       the pair.
     - model_match row of the ``loop`` bench: 8.8, 3.8 and 9.0 % at tt, ss and ff. A test shows that a model
       with K_F doubled misses the 20 % bar. loop_lock from the behavioural settling run (640 cycles, lock at
       3.06, 3.32 and 3.06 us) and the pair.
   * - R9
     - The TSPC detector held its decision as a level on a dynamic node with no regeneration.
     - moderate
     - A StrongARM sense-amplifier flop with a NOR latch, then the TSPC retiming flop on the falling REF edge.
     - ``bbpd`` block bench (``aitq/detector.py``, run outside CI) at tt, ss and ff and at 40, 50 and 60 % REF
       duty: hysteresis at most 0.1 ps, and the decision point moves by at most 0.42 ps with duty. The
       ``model`` bench in the CI run gives decision points of 27.0, 37.6 and 19.6 ps and an added noise
       estimate of 0.35, 0.53 and 0.20 ps rms against a budget of 0.2 ps (pending).
       ``make crossings`` ran ``bbpd`` at the four range crossings with no invalid decision, decision points
       of 19.6 to 39.7 ps and noise estimates up to 0.93 ps at ss and −40 °C.
   * - R10
     - ``div2_cml`` had one load resistor 2 % long, and the behavioural run drove the detector from an ideal
       source.
     - moderate
     - Equal resistors, symmetry broken by ``.ic`` in the benches, and kit buffers in front of every
       transistor input driven by a source.
     - ``div2_cml`` block bench at tt, ss and ff (run outside CI) from the trimmed tank swing with the real
       ``div16_tspc`` load, and at the four range crossings in ``make crossings``.
   * - R11
     - The logic bench closed the loop one REF cycle early, and a 32-cycle gear dwell left most of the
       integrator's error.
     - serious
     - The bench models the hardware's latency. alpha = beta/32 in gears 1 to 6, and a gear is left after at
       least 2 beta/alpha cycles and two quiet windows.
     - ``logic`` bench (every case runs with the retiming and register latency) and ``tests/rtl/tb_logic.sv``
       gear_dwell.
   * - R12
     - The autocorrelation servo drove beta to its clamp (9 MHz).
     - serious
     - Background gain calibration with a plus or minus beta/4 LFSR sequence, correlated with e at lag D.
     - tracking_bw, peaking and the project's two reference-jitter rows (``model`` bench), the ``logic``
       bench's reference-jitter cases, ``tb_bwservo`` and ``tests/test_bittrue.py``.
   * - R13
     - Lock was asserted while cycles slipped, and a failed acquisition was never reported.
     - serious
     - Lock needs the Johnson phase within one 2 GHz clock over LOCK_RUN windows. Saturation held 16 cycles
       returns to acquisition, and a tracking timeout relocks or fails.
     - ``logic`` bench cases pinned_late, saturated_tracking and tracking_off_band at tt, ss and ff, and
       ``tb_lockdet``.
   * - R14
     - The reset test never left the first states.
     - moderate
     - The test writes presets, drives HOLD and MANUAL and runs a phase model, on the RTL and on the Yosys
       netlist.
     - logic_reset row (``benches/logic_reset.py``).
   * - R15
     - A calibration lag one cycle short drives beta to the clamp, and a mid-cycle code change halves the
       step that lag 3 sees.
     - serious
     - D is a register (CAL_LAG, 4 since R52), and beta is clamped, now to 0.1 to 0.6 LSB (R25).
     - ``logic`` bench cases cal_lag_short and cal_mid_cycle, ``tests/test_bittrue.py`` dither timing, and the
       planted retiming-edge fault (``signoff/faults/retime_edge.patch``). With the wider clamp the
       calibration absorbs the extra cycle in the bandwidth, and the model bench's peaking at tt showed it
       (1.38 dB). The fault is now caught on the short ``bbpd_ref`` deck, where e comes 8.1 to 8.2 ns after
       the sampling edge against 5 ns (R44).
   * - R16
     - In tracking gear the check pair's signal is near the simulator's own error.
     - moderate
     - The pair runs in gear 1, and a null run prints the numerical floor beside the slope.
     - ``loop`` bench: floor of 0.041, 0.034 and 0.086 ps at tt, ss and ff on the extracted banks (CI run at
       6d906a8), against about 6 ps a cycle of signal. The null run now runs at tt alone (R34).
   * - R17
     - The calibration took longer than cold lock.
     - moderate
     - A first phase of 512-cycle windows with beta/4 steps, and the clamp keeps cold lock inside the limits.
       The short windows are now off at reset (R25), since cold lock ends before the first long window does.
     - The model's reference-jitter rows read beta after 0.4 ms, and the ``logic`` bench's reference-jitter
       cases print when beta is read.
   * - R18
     - The start-up table no longer added up with alpha = beta/32.
     - moderate
     - Budget of 13 to 14 us.
     - cold_lock: 14.6, 12.3 and 12.3 us at tt, ss and ff (model, worst of four start phases). At tt that is
       0.6 us over the budget, though well inside the 20 us row.
   * - R19
     - The trim target sat at the top-biased tank's voltage limit.
     - moderate
     - Target 0.30 to 0.35 V, with one code step raising the detected peak by more than the comparator's
       offset.
     - ``dco`` bench trim in an earlier run on the second buffer: 0.303, 0.295 and 0.321 V, 16 to 20 mV at the
       detector a code. The comparator's
       mismatch offset is not simulated (pending).
   * - R20
     - The fine span was short at ss with the top-biased core.
     - serious
     - Fine unit widened. At 0.20 um the loaded bench still gave 1.35 at ss, so the unit is 0.24 um. On the
       drawn banks the coarse unit is 33.75 fF, because a wider fine unit raised the tracking bandwidth at ff
       past 4 MHz.
     - fine_span and fine_step in the ``dco`` bench on the extracted banks (CI run at 6d906a8): 1.90, 1.67 and
       2.42, and 120, 114 and 158 kHz.
   * - R21
     - Open coarse switches saw 1.87 V at ff with their drains lifted to vdd.
     - serious
     - Drains lifted to 0.58 vdd.
     - oxide_stress at ff at one code above trim (1.26 V).
   * - R22
     - The tail range missed the trim target at both ends.
     - moderate
     - A DAC from about 39 to 156 uA at tt, searched from mid code.
     - ``dco`` bench trim at tt, ss and ff.

Review after the logic, model and corners landed
------------------------------------------------

A third reading took the loop as it stood with the logic, the model and the corners, and added R23 to R34.
The fixes for R27, R29 and R31 are in. R28's proposed lag made the I/Q error worse and was not kept, and the
I/Q row is still missed at ss. Unless a row names another run, its figures come from the clean-clone CI run at
commit ee72696, from the schematic with the coarse banks as extracted, or from the model where the row says
so.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - With REF gone, ``lock`` stayed high, because every flop ran on REF (a model run held lock for 50 us
       after REF stopped).
     - serious
     - ``refcheck`` on DIV (``ph0``) clears ``lock`` and sets ``lol`` after 8 DIV periods without a REF
       toggle, with its reset released through two flops on DIV.
     - ``logic`` bench (CI run at 286ebb2): ref_stopped_after_lock, lock low and lol high 80 ns after the last
       REF edge against a bound of 96 ns, relock 6.69 us after REF returns; ref_stopped_in_search, lol high
       after 80 ns and lock 8.85 us after REF returns; ref_100MHz and ref_150MHz report failure and never
       lock. The reset test reads ``refcheck``'s outputs.
   * - R24
     - The model ran with 8.5 ns of latency while the transistor pair measured 16.3 to 16.5 ns.
     - serious
     - The model's latency is built from block runs: the detector's lag, the RTL's register cycles counted in
       Icarus and the kit buffers' clock-to-output into the fine banks. The LFSR starts from the RTL's seed.
     - model_latency row: 16.110 ns in the model against 16.341 ns in the check pair at tt, a gap of 0.231 ns
       (limit 0.5 ns; CI run at 286ebb2). ``tests/test_latency.py``. The routed logic's code path is in it
       since R52.
   * - R25
     - With REF jitter beta sat on its 0.3 LSB clamp, and 1 ps rms took the bandwidth under 1 MHz.
     - serious
     - Clamp 0.1 to 0.6 LSB, calibration target 90 and no short windows at reset.
     - tracking_bw_refjitter1ps and peaking_refjitter1ps rows: 1.62, 1.51 and 2.55 MHz with 0.54, 0.70 and
       0.59 dB at tt, ss and ff (model, CI run at 286ebb2). At the clamp's ends the model bench prints 0.43 to
       0.65 MHz (beta 0.1 LSB) and 1.93 to 2.67 MHz with at most 0.70 dB (beta 0.6 LSB, 1 ps). The ``logic``
       bench's cold starts with beta held at 0.1 and 0.6 LSB lock at 17.63 and 11.23 us. The spread across
       model seeds is still wide (pending cal_wander).
   * - R26
     - The docs' lag rule counted one cycle too many.
     - moderate
     - The rule was the latency in REF cycles rounded up; with the code path in it (R52) it is that plus
       one, CAL_LAG 4.
     - ``tests/test_cal_lag.py`` (lags 3, 4 and 5; lag 5's settling is pending cal_lag_long), and the
       ``logic`` bench's cal_lag_short case.
   * - R27
     - The worst I/Q sample is set by the clock buffers' first CMOS stage.
     - serious
     - The first self-biased stage has four times its area in twelve instances, the second stage four times
       its area, the driver's PMOS 24 instances, and every feedback resistor is ``rppd``, whose mismatch (0.31 %
       against 4.1 % for the short ``rhigh``) had set a large part of the spread.
     - ``clkbuf`` block bench at 698acde (outside CI): delay spread 0.216 ps sigma at tt, within its 0.25 ps
       budget, at 175 ps of delay and 2.89 mW a buffer. iq_phase: 2.53, 3.15, 2.43, 2.48 and 2.54 deg at tt,
       ss, ff, sf and fs, two samples of 100 over 3 deg, both at ss (pending iq_phase).
   * - R28
     - The tank's I/Q error comes from the coupling pair's threshold mismatch.
     - serious
     - Not fixed. The lag of the running DCO with the present ``rppd`` 1 × 2 um is 23 degrees, and 1 × 5 um
       gives 44. On the same 20 draws at tt the worst sample went from 2.78 deg to 3.31 at 1 × 3 um and 4.50 at
       1 × 5 um, since the coupling's amplitude falls (gate swing 0.77 of the tank's at 2 um, 0.45 at 5 um) and
       the tanks' other mismatches then count for more. The lag resistors are about half of the phase-noise
       estimate at 1 MHz. The resistors stay at 1 × 2 um.
     - iq bench runs at efdfd3e, 81a86b0 and b5792ba against edbe495 (tt, 20 samples); pending iq_phase.
   * - R29
     - The fine span at the ss cold crossing was read before the DCO settled.
     - serious
     - Fine unit 0.28 um. The worst band at ss cold on the extracted banks is band 23, not 31, and the new
       row fine_span_cold reads bands 23 and 24 from rise 40 of a run, once the swing has settled.
     - fine_span_cold: 1.583 at ss, −40 °C, 1.14 V with wcs passives; fine_span 2.17, 1.93 and 2.81 at tt,
       ss and ff; fine_step at most 189.6 kHz (dco bench at ff).
   * - R30
     - ``vbp`` settled with about 12 ns and the lift rail with about 17 ns.
     - serious
     - Five ``vbp`` diode units at five times the DAC current (1.7 to 3.6 ns on the tail_dac block deck), and
       the lift rail from an NMOS follower (0.4 to 1.5 ns on the extraction).
     - The check pair's first DIV period drifts by 0.63, 1.50 and 0.45 fine LSB at tt, ss and ff (loop bench,
       CI run at 286ebb2), against -4.24 before. At ss it is still over one LSB (pending dco_settling).
   * - R31
     - The DCO's close-in phase noise comes from the bias reference through ``vbp``.
     - moderate
     - A 196 kOhm and 5.1 pF RC on the DAC's sink-gate line (pole near 130 kHz), with a bypass for about
       0.4 us after ``en`` rises and a clear while it is low, so that start-up and restart keep their timing,
       and dump switches that keep every idle sink saturated, so that a code step does not kick the filtered
       gate.
     - dco_phase_noise met: −111.3, −110.4 and −111.8 dBc/Hz at 1 MHz at tt, ss and ff (model estimate);
       the tank's own differential white noise now leads at 1 MHz.
   * - R32
     - The dco bench broke only the I pair for its start-up gain and read the start at 15 ns.
     - moderate
     - Both cores' pairs are broken and driven in quadrature, each mode's gain is read at its zero phase, and
       the start run lasts 30 ns.
     - ``dco`` bench (CI run at ee72696, the trim read after the sequencer's own wait): Q lagging 1.64, 1.33
       and 2.04, Q leading 1.07, 0.91 and 1.26 at tt, ss and ff, and 0.23, 0.20 and 0.25 V of swing at 30 ns.
       The gain is under our aim of 2 at tt and ss (pending dco_loop_gain).
   * - R33
     - The oxide measurement read only ``qdco``.
     - moderate
     - The dco bench reads every thin-oxide device of its deck.
     - oxide_stress: 1.293, 1.188 and 1.369 V at tt, ss and ff, worst on a ``div2_cml`` latch node (CI run at
       ee72696).
   * - R34
     - CI would not land on a 2-core machine.
     - serious
     - Faults aimed at short benches (fine_varactor at fine_step_short, retime_edge at peaking_tt), the fine
       steps in their own ``fine`` bench, the iq bench run in halted pieces with the wrong-way kick only where
       the start direction is read, the loop's null run at tt alone, its band search from the model's band,
       and its settling run stopped two windows after lock.
     - ``.ci/run`` prints its CPU time: 162.9 CPU-minutes and 1907 s of wall time at 286ebb2 on 8 cores, without
       the flow. The benches printed dco 34.7, fine 5.2, iq 43.3, loop 42.9, model 17.5 and logic 3.9
       CPU-minutes, and the three faults 12.5.
       With the flow (19.2), the CI run at 2c18dcf took 169.4 CPU-minutes and 1806 s on a machine with nothing
       else running. The I/Q and noise fixes took it to 226.6 CPU-minutes and 2288 s at ee72696 (iq 65.0, loop
       50.8, model 24.7, flow 26.3), over the budget again (R27).

Review after the drawn banks, the flow and the I/Q work landed
--------------------------------------------------------------

A fourth reading ran the I/Q path at ss, the logic and the model against cases the benches did not hold, and
the changes since the third, and added R35 to R45 and R50. The lock, relock and HOLD findings (R35 to R37)
and the logic's findings (R39 to R43) are not fixed yet, and each stands in ``signoff/pending`` under
``review_lock`` or ``review_logic``. Unless a row names another run, its figures come from the clean-clone CI
run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 22 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - ``lock`` stays high through a cycle slip after a REF frequency step, because the lock detector
       judges the Johnson drift only at the end of its window.
     - serious
     - Not fixed yet. Drop ``lock`` and raise ``lol`` on the cycle in which the drift leaves ±1.
     - Not built: logic-bench cases with REF steps of ±1 % and −3 % at several placements in the window
       (pending review_lock).
   * - R36
     - Relock after a REF step of 2 to 3 % waits out the acquisition timeout (25.3 to 25.6 us).
     - moderate
     - Not fixed yet. After ``lol``, count one band window at the codes in use and search again when the
       count is more than a band off.
     - Not built: relock within 20 us for REF steps of ±0.5 to ±3 % at tt, ss and ff (pending review_lock).
   * - R37
     - HOLD freezes the delta-sigma's last output, up to a whole LSB off the integrator.
     - moderate
     - Not fixed yet. Hold the fine code at the integrator's rounded value.
     - Not built: a HOLD case at tt and ss (pending review_lock).
   * - R38
     - The clock buffers' delay spread at ss is about twice its budget and sets the ss misses of iq_phase.
     - serious
     - Not fixed. The block bench now drives the buffer at each corner's tank swing (R50). At ss the driver
       leads the spread, because the buffer's stages have a gain of about one at 4 GHz and its output
       swings only 0.48 to 0.67 V. Six smaller buffers were tried and none was better at tt, ss and ff
       together, and seven that reach the rails spread by 0.67 to 1.2 ps at ss, since a self-biased stage
       that swings to the rails no longer auto-zeroes (failure notes, clock buffer at the tanks' swing and
       full-swing clock buffers).
     - ``make clkbuf-spread``, outside CI: 0.182, 0.462 and 0.272 ps at tt, ss and ff (8 samples of 8
       buffers, bench at 2bf8ea1). iq_phase in the CI run (pending iq_phase, clkbuf_delay_mismatch and
       clkbuf_swing).
   * - R39
     - The REF-activity check trips while REF runs, once the loop is locked.
     - serious
     - Not fixed yet. Toggle the REF side on every second REF edge.
     - Not built: a logic-bench case with DIV at REF ± jitter for many cycles (pending review_logic).
   * - R40
     - Nothing bounds the skew of the Johnson bus into ``bandcnt``.
     - moderate
     - Not fixed yet. Bound the eight bits together, or register the bus on the 2 GHz clock before it
       crosses.
     - Not built: the flow's report of the bus skew and a logic case with a skewed bus (pending
       review_logic).
   * - R41
     - The loop deck leaves the divider's outputs unloaded.
     - moderate
     - Not fixed yet. A route estimate and the logic's input cell on every ph in the analog top.
     - Not built: ``div16_tspc`` at ss with that load, and the loop bench (pending review_logic).
   * - R42
     - The logic is not timed at REF 20 % high.
     - serious
     - Not fixed yet. Time the logic with REF at 6.67 ns at slow and fast with the 5 % derate.
     - Not built: flow_setup and flow_hold at 6.67 ns (pending review_logic).
   * - R43
     - The tracking rows are judged at one model seed, and β rides its clamps.
     - serious
     - Not fixed yet. Judge each tracking row as the worst over several model seeds and widen the clamp.
     - Not built: the tracking rows as the worst of the seeds (pending review_logic and cal_wander).
   * - R44
     - CI has no margin on a 2-core machine.
     - serious
     - The dco bench leaves the samplers out of its tank runs and stops each coarse run past the code
       below; the iq bench runs at 25 steps a cycle with KLU; the detector's noise decks and the model's
       probe bands take fewer steps and runs; the loop's fit runs stop on their third DIV edge and its
       settling run steps up to 20 ps; the flow pads its cells and keeps Metal2 and Metal3 freer; the
       retiming fault reruns a short detector deck instead of the model bench. In a second pass the loop
       bench releases the divider at 2 ns and leaves the lane samplers out of all but one power run, the dco
       and fine benches leave out the comparators and samplers where no figure reads them, the model bench's
       ISF run is shorter and its plant faster, and the flow runs on one thread. Merging the clock buffer's parallel
       instances widened its spread and was not kept (failure notes, CI run time, second pass).
     - ``.ci/run`` prints its CPU-minutes and wall time; the README gives the figures of the last
       clean-clone runs and each bench's share: 135.9 CPU-minutes and 1439 s at d085f39, 138.7 and 1407 s
       at e86f000 and 139.6 and 1421 s at 4472066, within 140, but 152.3 and 1545 s at 339e215 and, on two
       cores alone, 149.8 and 4569 s at 3b491a1, and 162.1 and 1652 s at c28dc00, over it for the same
       benches (pending ci_cpu_budget); the
       loop bench at tt is still over its 10 (pending loop_cpu_budget).
   * - R45
     - The tail and the fine bank take one geometry draw for many copies.
     - moderate
     - The tail is eight instances of m=5, fine bits 8, 7 and 6 are eight, four and two instances of 32
       units, and the pairs stay whole.
     - iq_phase and band_high at ss in the CI run; iq, dco, fine and fine_span runs at f10da58 (failure
       notes, tail and fine-bank instances).
   * - R50
     - The clock buffer's block bench overdrove it.
     - moderate
     - The ``clkbuf`` bench drives each corner at the tanks' peak and common mode read from the iq bench
       without mismatch.
     - ``make clkbuf-spread`` at tt, ss and ff, outside CI (figures under R38).
   * - R51
     - The lane-clock sequence detector never reset at their swing and decided on Qb's edge.
     - serious
     - ``seqdet``, a CML flop on the tanks, and its mirror.
     - Row qlag_sequence at tt, ss, ff, ss_cold; the model's qlag for cold_lock.
   * - R52
     - The model and the loop deck gave the logic 10 ps; the routed fine code path takes up to 2.31 ns.
     - serious
     - Path in the latency; fine leaves the ΔΣ register; CAL_LAG 4.
     - Rows tracking_bw, peaking, cold_lock; model_code_path.
