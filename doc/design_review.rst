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
     - ``bandcnt`` unit test (Johnson sequence one clock a REF cycle fast and slow). The band search itself
       and the logic bench sweep around the model are not built yet (pending).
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
     - Filter gear table in ``dlf`` and the servo direction unit test. The model rows (tracking_bw, peaking)
       are not built yet (pending).
   * - 4
     - Pull-in after the search takes 8 to 11.9 us against a 5 us budget.
     - serious
     - The Johnson count leaves at most 16 MHz; acquisition uses beta = 32 and alpha = 2.
     - Acquisition gear values in ``dlf``. The model's cold start (cold_lock) is not built yet (pending).
   * - 5
     - Filter output and delta-sigma wrap at the fine-code ends: a 32 MHz kick in acquisition, a 74 ps hit in
       tracking.
     - serious
     - ``I`` and ``y`` saturate at 0 and 2^9 - 2^-F, and saturation is reported.
     - ``tests/rtl`` saturation cases near fine codes 2, 480 and 510.95 in both gears. The review's bound of
       β + 1 LSB on one code step cannot hold, because a sign change moves y by 2β + α, so the bench checks
       2β + α + 2 LSB and that the code never wraps. A copy of ``dlf`` without the top clamp fails it. The
       planted wrap fault belongs with the logic bench (pending).
   * - 6
     - Two equal tanks with plain parallel coupling oscillate with either sequence, and noise chooses. With Q
       leading, every lane's phase detector flips sign.
     - serious
     - A phase shift near atan(m) in the coupling path, a second ``bbpd`` giving ``qlag``, and a tail restart
       when Q leads.
     - Coupling network in ``core`` (about 35° of lag) and the ``qlag`` detector in ``pll.spice``. Runs outside
       CI of the DCO from rest at tt, ss and ff settled with Q lagging, and a kick toward Q leading returned to Q
       lagging within 15 ns. The iq bench from rest with 20 seeds is not built yet (pending).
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
       transistors and the two runs that the specification allows stand in. ``.ci/run`` prints its wall time.
   * - S1
     - The autocorrelation servo reads the mix of white and accumulated noise, not the loop gain alone. With
       0.5 ps rms of white reference jitter it pulls the bandwidth to about 0.5 MHz, where a fixed beta would
       give 1.1 MHz.
     - serious
     - Open. The suggested fix measures the gain directly, by correlating e with a small known
       pseudo-random sequence added to the fine code.
     - Not built yet. The model must run tracking_bw with 0.5 ps of reference jitter (pending).
   * - S2
     - Ordinary overshoot in acquisition saturates the fine code and triggers a hop out of the right band,
       because nothing aligns DIV to REF before acquisition.
     - serious
     - The divider's reset is released on a REF edge when acquisition starts, and a hop needs ``bandcnt`` to
       confirm that the saturated frequency is still short of the target.
     - Divider reset released synchronously in ``seq``. The hop and a start-phase sweep in the logic bench
       are not built yet (pending).
   * - S3
     - A DIV count and the Johnson state captured apart can be 16 clocks (64 MHz in 0.5 us) wrong, so the
       search keeps the wrong half.
     - serious
     - No DIV counter. ``bandcnt`` takes the modulo-16 difference of successive synchronised Johnson states
       each REF cycle and accumulates its deviation from 16.
     - ``bandcnt`` unit test.
