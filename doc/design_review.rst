===========================
savanna-rx design review
===========================

1. Findings on the plan
=======================

The plan was reviewed before circuit design by hand calculation from the
kit's threshold voltages and sheet resistances. The table below lists each
fault that was shown with a failing case, how the design answers it, and the
run that covers it. "Exists" tells whether that run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - R1
     - Transimpedance at ff_hot comes to about 75.5 dBohm against 76, from
       fast rppd in Rf and the pair loads and a hot pair.
     - serious
     - Rf of 7.5 kohm and a pair gain of at least 2.4 at tt, so the budget
       keeps 1 dB at ff_hot.
     - ``ac`` at every corner; ``make crossings``, which gives 79.8 dBohm
       at ff, 85 C, 1.14 V with fast passives (README, "Runs outside CI").
     - yes
   * - R2
     - At ss_cold the shunt can't reach triode, so a small shunt sets a
       regulated swing far above the plan.
     - serious
     - Shunt of W/L 1230 (160 um by 0.13 um), sized from its saturated swing
       at ss_cold, with its capacitance in the input budgets.
     - ``eye1m`` and ``eye2m`` at ss_cold; DC sweep of rx_core at ss_cold
       with ``vagc`` at its ceiling (``signoff sim benches/outside_ci.toml
       coredc --corner ss_cold``, extracted core): 88.8 mV of swing at
       ``tia_out`` from 86 uA to 1.086 mA, ``tia_out`` down to 437 mV and
       ``in`` up to 667 mV.
     - yes
   * - R3
     - A gain-control curve taken in the dark is flat at ss_cold, so a model
       built from it misses by many dB.
     - serious
     - The core is characterised on a grid of ``vagc`` and DC input current
       from 0 to 1.2 mA.
     - ``model`` at every corner, at 10, 46, 215 and 1000 uA p-p.
     - yes
   * - R4
     - The worst phase margin lies mid-range, where the closing shunt brings
       the input pole onto the ``tia_out`` pole.
     - serious
     - A load shunt in the input stage closes before the main shunt.
       ``loop.pm_agc_deg`` is the least margin over ``vagc`` from 0 to
       ``vdd`` - 4 mV and five DC input currents.
     - ``loop`` at every corner, at -40, 27 and 85 C.
     - yes
   * - R5
     - A ``tia_out`` pole below 150 MHz gives a Q of 1.2 to 1.7 and fails the
       45 degree row.
     - moderate
     - The ``tia_out`` pole is placed near 500 MHz.
     - ``loop`` and ``ac`` at every corner.
     - yes
   * - R6
     - With strong light at enable the input stage sits in triode, the
       clipped signal stays below the threshold and ``vagc`` never rises.
     - serious
     - A DC overload path in agc_amp raises ``vagc`` while the low-passed
       ``tia_out`` is below about 0.25 V. Precharge ends at count 8.
     - ``eye1m`` and ``eye2m`` with the light on before ``en``, through the
       sequencer, at every corner.
     - yes
   * - R7
     - In power-down with light the photocurrent has no path, ``in`` rises to
       several volts and the current returns into ``vdd``.
     - serious
     - An nMOS clamp holds ``in`` at ``vss`` while the bias is off. The load
       resistor of the input stage is opened in power-down.
     - ``pd`` at ff_hot with 2 mA p-p light, printing the highest V(in).
     - yes
   * - R8
     - Peak and reference followers at different currents differ by 180 mV
       in Vgs and close the gain control in the dark.
     - serious
     - Both followers run from matched 300 nA sinks. The threshold is set in
       agc_amp alone.
     - ``wake`` (dark case, ``vagc`` and ``pk - ref`` 3 us after ready) and
       ``func`` at every corner.
     - yes
   * - R9
     - The hold capacitor keeps the first overshoot after a step, so the
       gain control settles in 3 to 6 us. The coupling network adds noise.
     - moderate
     - Fast-release bleed while ``pk - ref`` exceeds about twice the
       threshold, and a faster bleed for 0.9 us after precharge. Coupling of
       5 pF and 0.5 us, with its noise in the budget. The detector's
       threshold referred to ``gp`` is 17.2 mV at tt (``signoff sim ...
       detthr --corner tt --schematic``), with a sigma of 2.71 mV over 30
       mismatch samples in the whole run.
     - ``eye1m`` prints the settling time of ``vagc``; ``noise`` at every
       corner.
     - yes
   * - R10
     - The CPU plan left out the planted faults and the model's transients.
     - serious
     - Offset runs at tt only. The CPU time of each bench is recorded in the
       README.
     - The whole CI run, timed.
     - yes

2. Cases from the second review
===============================

A second reading of the plan gave four more cases. Each was run on the
smallest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - S1
     - Strong light at enable, or a step from dark to 2 mA, drives ``in``
       above the 1.2 V rating of M1's gate before the shunt closes.
     - serious
     - A diode-connected nMOS from ``in`` to ``tia_out`` is always present
       and carries strong light into M1 until ``vagc`` rises. The power-down
       clamp stays on until the cascode bias is up.
     - ``wake`` prints the highest V(in) over the lit enable and over a step
       from dark to 2 mA; ``pd`` prints it in power-down. ``wake`` runs one
       data phase at the lit enable; other data phases at 1 mA p-p rise
       above 1.2 V. ``eye2m`` prints it as well and reads up to 2.05 V at
       ss_hot (D7 below; ``vin_2ma`` in ``signoff/pending``).
     - yes
   * - S2
     - With strong light at enable, ``ready`` could rise before the output
       DC level settles, and a dark-only wake run would not show it.
     - serious
     - The wake bench runs a second enable with 0.586 mA, the mean of 1 mA
       p-p, present before ``en`` rises, and reports the worse case. The lit
       case misses at three corners and is on the pending list.
     - ``wake`` at every corner.
     - yes
   * - S3
     - A signed PWD figure passes any narrowing of the runs of ones.
     - serious
     - The PWD is the magnitude of the halved difference of the mean width
       errors of ones and zeros. Its tests use distortions of both signs.
     - ``tests/test_eye.py``
     - yes
   * - S4
     - The gain-control loop is an integrator behind a slow detector, so it
       may hunt below 1 mA, where no row looks.
     - serious
     - The creep at 1 mA came from the detector reference, which is now the
       mean of ``gp``. ``make agc-levels`` on the committed design runs 10 uA,
       100 uA, 300 uA and 2 mA p-p at the four corners: the eye is open at the
       decision from 10 to 300 uA everywhere and no hunting was seen, but
       ``vagc`` settles after ``ready`` at 10 uA (3.7 to 5.3 us after ``en``)
       and at 100 and 300 uA at the slow corners (README, "Runs outside
       CI"). Those three levels are now CI benches with rows of the
       project's own, whose settling rows stand in ``signoff/pending``.
     - ``eye10u``, ``eye100u`` and ``eye300u`` at every corner; ``model``
       transients at 10, 46, 215 and 1000 uA.
     - yes, the model within 0.92 dB of the transistors (``.ci/run`` of
       56f511b)

3. Changes to the plan
======================

The design departs from the plan in the places below. Each change answers a
failing case met in simulation, which the design notes describe. The
changes have been simulated at the four corners but have not had a review of
their own.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case it answers
     - Covering run
   * - The detector reference takes the mean of ``gp`` over about 0.4 us instead of
       the common mode of ``gp`` and ``gn``.
     - An offset across the coupling capacitors moved ``gp`` against the
       common mode, and the loop crept for several us.
     - ``eye1m`` and ``eye2m`` at every corner.
   * - agc_amp has an nMOS threshold pair and a pMOS output stage. The
       first cut's nMOS output stage is gone with the stacked followers.
     - The single followers put ``pk`` and ``ref`` at 0.53 to 0.86 V, above
       the range of a pMOS pair.
     - ``eye1m`` at every corner; ``detthr`` (threshold and its sigma over
       30 samples at tt).
   * - The overload path is a linear transconductor on the low-passed drop
       across the feedback (``in`` less ``tia_out``) with a 30 mV trip
       during precharge and about 190 mV after it, and its rectified
       current enters the integrator beside the threshold pair. It acts
       during precharge, which now lasts 20 counts instead of 8, while the
       threshold pair runs at a tenth and the drop's low-pass at about
       40 ns.
     - The bare-nMOS comparator tripped at 0.15 V to 0.33 V of ``tia_out``
       over the corners, rang inside the integrating loop and let ``vagc``
       travel for 5 us after enable (D1).
     - ``eye1m``, ``eye2m``, ``wake`` and ``steps`` at every corner.
   * - The detector followers are single nMOS devices, each split in two
       halves placed ABBA, on 100 nA matched sinks. Precharge pulls both
       hold capacitors below their level.
     - Stacked followers ran near ground at ss_cold, and the hold capacitors
       started 60 mV high at release.
     - ``eye1m`` and ``wake`` at ss_cold; ``detthr``.
   * - The coupling bias resistors of the gain stage are rppd, and each
       precharge short has 8 kohm in series.
     - rhigh spread the coupling time constant from 0.36 us to 0.8 us over
       the corners, and a short opening on one bit left that bit's level on
       the capacitor.
     - ``eye1m`` and ``noise`` at every corner.
   * - ``out`` is held at 0.762 of ``vdd`` in power-down by a 3 Mohm rhigh
       divider, and ``buf`` is pulled to ``vdd``.
     - ``out`` floated in power-down, so every enable was a step into the
       limiting amplifier (D2).
     - ``pd`` prints the power-down level beside the enabled dark level.
   * - The simulator options carry a 1e12 ohm shunt on every node.
     - At ss_cold the power-down operating point did not converge and fell
       back to a transient start, with the hold nodes of the detector set by
       leakage below 1 pA. The shunt is a convergence aid of the benches,
       not a device of the macro, and stays until those nodes get a defined
       level of their own.
     - ``run.log`` of every bench.
   * - A power-on reset (``ip/por.spice``) clears the sequencer while
       ``vdd`` rises, and the sequencer's count stops at the ready count.
     - With ``en`` high at power-up the sequencer started anywhere and its
       count could wrap (D3).
     - ``por`` at every corner; ``seqreset``; ``seq``.
   * - The sequencer's clock passes the kit's clock gate, enabled by ``en``
       and ``rst_n``.
     - The clock kept running in the flip-flops in power-down (D4).
     - ``pd`` at ff_hot with the synthesised sequencer.
   * - Precharge trip 30 mV instead of 64 mV, overload pull 1:8, half of
       Rzero shorted in the fast gear.
     - Level at ``ready`` 31.7 mV from final at 25 uA p-p, ss_cold.
     - ``eye25u``, ``eye30u`` (ss_cold); ``wake``, ``eye1m``.
   * - The input load resistor has a pMOS switch that opens in power-down.
     - RL and Rf drew 134 uA from ``vdd`` into the clamped input.
     - ``pd`` at ff_hot.

4. Findings on the first cut
============================

The first cut was reviewed from the waveforms of a whole run. The table
lists each finding, how it is answered, and the run that covers it. D3 and
D4 concern the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - D1
     - The level of ``tia_out`` moves with ``vagc``, which travels for 4 to
       6 us after enable, and the coupling network turns that into a wander
       of the output DC level.
     - serious
     - The gain control acquires during precharge through a linear overload
       path on the drop across the feedback, while the coupling is still
       shorted, and the peak loop only trims after release (section 3).
     - ``eye1m``, ``wake`` and ``steps`` at every corner; ``make
       agc-levels`` at 10, 100 and 300 uA and 2 mA outside CI.
     - yes
   * - D1 (decision)
     - The eye rows re-centre on each waveform and miss the wander of the
       output DC level.
     - serious
     - ``func``, ``eye1m`` and ``eye2m`` judge errors and PWD at the
       limiting-amplifier model's decision, ``v(xla.outp) - v(xla.outn)``
       sliced at 0 V, and print the re-centred figures beside them.
       ``out_drift_mv`` is held at 20 mV by ``out_drift_1ma`` and the
       stretch row ``out_drift_2ma``.
     - ``func``, ``eye1m`` and ``eye2m`` at every corner;
       ``tests/test_eye.py``.
     - yes
   * - D2
     - ``out`` floats in power-down, and ss_cold falls back to a transient
       operating point.
     - serious
     - A 3 Mohm rhigh divider holds ``out`` at 0.762 of ``vdd`` and a pull-up
       holds ``buf`` at ``vdd``. The harness gives precharge high at the
       operating point, and every node has a 1e12 ohm shunt.
     - ``pd`` prints ``vout_pd_mv``, ``vout_dark_mv`` and
       ``vout_pd_error_mv``; ``run.log`` of every bench.
     - yes
   * - D5
     - The lit wake case uses DC light.
     - serious
     - 1 mA p-p PRBS7 is present before the lit enable, and the level is the
       mean of ``out`` over the pattern ending at ``ready`` and the one
       ending 3 us later, in both cases.
     - ``wake`` at every corner.
     - yes
   * - D6
     - ``ac``, ``loop`` and the threshold bench read at the wrong place.
     - moderate
     - The bandwidth is read 3 dB below the peak between 1 MHz and 100 MHz.
       The loop grid ends at ``vdd`` - 4 mV. The threshold bench ``detthr``
       runs on the whole macro in the dark: it reads the follower offset at
       the operating point, then forces ``pk`` and finds the trip of
       ``vagc``.
     - ``ac``, ``loop`` and ``detthr`` at every corner;
       ``tests/test_loop.py``.
     - yes
   * - D7
     - No highest V(in) in ``eye2m`` or over the entry into power-down.
     - moderate
     - ``eye2m`` prints ``vin_max_mv``. ``wake`` prints the highest V(in)
       over the 2 mA step, in power-down under light and over the lit
       enable, and the highest of the three.
     - ``eye2m`` and ``wake`` at every corner.
     - yes
   * - D8
     - ``offset`` does not check ``vagc``.
     - moderate
     - ``offset`` prints ``vagc_dark_mv``, held below 200 mV in every
       sample by ``offset_vagc_dark``.
     - ``offset`` over its 30 samples.
     - yes
   * - D3
     - The sequencer clears only on ``en`` falling, so with ``en`` high at
       power-up its outputs are unknown and its count can wrap.
     - moderate
     - A power-on reset (``ip/por.spice``) clears the sequencer while
       ``vdd`` rises, with no static current once released, and the count
       stops at the ready count. ``en`` may be high from power-up.
     - ``seqreset`` (``en`` high, low and unknown from time 0), ``seq``
       (``en`` high from power-up, counts forced above the ready count),
       ``por`` at every corner on 1 us and 100 us ramps.
     - yes
   * - D4
     - The sequencer's clock keeps running in power-down.
     - moderate
     - The clock reaches the flip-flops through the kit's clock gate
       sg13g2_slgcp_1, enabled by ``en`` and ``rst_n``.
     - ``pd`` at ff_hot with the sequencer synthesised to kit cells at
       transistor level, the power-on reset and the clock running.
     - yes

5. Findings on the release
==========================

The release was reviewed from the waveforms of a whole run, and runs of the
project's own decks at other levels and patterns added E5. The table lists
the findings that concern the gain control and its benches, how each is
answered, and the run that covers it. E2, E3 and E6 (the output level in
power-down, the drawn detector tracks and V(in) at a lit enable) are not
answered yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - E1
     - In regulation at 1 mA p-p ``vagc`` follows the density of ones
       (45 mV p-p), and the isolated one after the run of seven ones reaches
       57 % of the swing.
     - serious
     - The detector holds the peak of ``gp`` and the peak of ``gn`` against a
       follower on their common mode, and the threshold pair takes the mean
       of the two peaks, which neither the density of ones nor an offset held
       by the coupling capacitors moves. The peak loop runs ten times slower
       from the gear shift on, and 6 pF on ``vagc`` holds it against the
       shunt's gate capacitance.
     - ``eye1m`` (``vagc_ripple_mv``, row ``vagc_ripple_1ma``; ``isolated_pct``,
       row ``isolated_bit_1ma``) and ``cid`` at every corner.
     - yes
   * - E4
     - ``agcstep`` steps before the loop has settled, and no bench covers a
       step to 1 mA or back.
     - moderate
     - ``steps`` replaces ``agcstep``. It steps from 5 uA to 1 mA p-p and
       back in mid-pattern once the loop has settled and prints the level
       before the step, the time to the last error and the errors after each
       step. The decay after the step back runs in ``make steps-long``.
     - ``steps`` at every corner (rows ``step_up_time``,
       ``step_up_errors``); ``make steps-long`` outside CI.
     - yes
   * - E5
     - At 5 uA p-p at ss_cold ``vagc`` climbs after ``func`` has ended, and a
       run of 72 equal bits at 1 mA p-p makes 113 errors at the decision.
     - serious
     - The detector of E1 with a threshold of about 40 mV on the mean of the
       peaks, and the slow gear. ``func`` runs thirteen patterns, ten of them
       past ``ready``, and counts errors from ``ready`` on.
     - ``func`` (``vagc_end_mv``, row ``vagc_idle_5ua``; ``errors_ready``,
       row ``function_after_ready``), ``cid`` (rows ``long_runs_5ua`` and
       ``long_runs_1ma``) and ``steps`` at every corner.
     - yes
   * - E7
     - At 15 to 17 uA p-p at ss_cold the output level at ``ready`` misses
       20 mV for some data (28.3 mV, 15.5 uA, seed 16; .ci/run of dcc2044,
       extracted core).
     - serious
     - None; rows in ``signoff/pending``.
     - ``eye15u5s16``, ``eye15u5s64`` (ss_cold).
     - yes

6. Findings on the plan after the release
=========================================

The changes after the release were reviewed before they were built. The
table lists the findings that concern the gain control.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - F1
     - A gear driven by the acquisition timer shifts after ``ready``.
     - serious
     - The gear is the sequencer's registered output ``slow``, high from
       count 32. ``ready`` moved from count 32 to count 35. The acquisition
       timer is gone, because the detector now leaves precharge at its
       working point (design notes, "Detector followers re-settling after
       the acquisition bleed").
     - ``seq`` checks ``slow`` at every count and with ``en`` dropped at every
       count; ``wake`` and the eye benches at every corner; the planted fault
       ``gear_stuck_fast`` fails ``seq_bench``.
     - yes
   * - F2
     - One overload path can't serve both gears, and gearing the shared
       integrator would cut its slew.
     - serious
     - The overload path is not geared and keeps its 40 uA in precharge
       and after it. Its trip is
       30 mV during precharge, when it acquires with the threshold pair at
       a tenth, and about 190 mV from the release on, above the regulated drop at 2 mA p-p, so after
       acquisition only the peak loop sets ``vagc``. The trip moves at the
       release rather than at the gear shift, because a trip below the
       regulated drop held ``vagc`` away from the peak loop's value through
       the fast gear (design notes, "Overload path and peak loop pulling
       apart in the fast gear").
     - ``eye1m``, ``eye2m``, ``wake`` and ``steps`` at every corner.
     - yes
   * - F4
     - New benches would take CI past its two-hour limit on two cores.
     - serious
     - ``steps`` replaces ``agcstep``; the long decay after a step back runs
       outside CI; ``func``, ``cid`` and ``steps`` take a 300 ps step. The
       README's CPU table gives every bench.
     - The README's CPU table from the whole ``.ci/run``.
     - yes
