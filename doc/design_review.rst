Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete failing
case, and each fix went into the architecture without easing a limit. The last
column names the test or run that covers the finding in this project, and says
plainly where that test is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band search counting the 250 MHz ``fdiv`` over 8 to 128 cycles ends 4 to
       8 bands off at TT, outside the fine range.
     - serious
     - Count the 1.5 GHz ``fcnt`` tap in Gray code over 32-cycle windows and
       finish with a count of the two nearest bands.
     - The logic-bench cases ``boundary_below``, ``boundary_at`` and
       ``boundary_above`` scale the tuning so that 6 GHz lies half a count
       below, on and half a count above an odd band that the search tests on
       its last trial, and pass only when that band is tested, the chosen
       band's fine range holds 6 GHz and the loop locks within 4 µs. The
       ``model`` bench gives ``model.lock_time_us`` as the worst of 200 runs
       from reset at start phases spread over the reference period, under the
       row ``lock_time`` at every corner and both wire scales, 3.76 to 3.79 µs
       in the clean-clone CI run of commit 749eef1. ``tspc_div`` brings out
       ``fcnt``, its block bench prints ``fcnt_per_out``, and the ``lock``
       bench's transistor check needs six ``fcnt`` edges in every reference
       cycle.
   * - R2
     - The wide gear hands over 10 to 14 codes from lock and the tracking
       integral takes 1,000 to 3,000 cycles, so lock from reset takes 5.8 to
       15 µs.
     - serious
     - Step through gears 64/4, 16/1 and 4/¼ for 32 cycles each and load the
       integrator at each shift. The load rule was changed again after the
       second review (S1).
     - ACQUIRE now also holds a pull-in and a probe of the neighbouring band
       (datasheet, Logic). The logic-bench cases ``gears_default`` and
       ``gears_written`` check its whole gear sequence on the RTL at the
       default and at a written ACQ length. The gear table and the shift rule
       are checked with known answers in the loop filter's Icarus testbench
       (``tests/test_loop_filter.py``, ``make logic``) and on the twin in
       ``tests/test_model_filter.py``. The logic-bench cases ``lock_tt``,
       ``lock_ss`` and ``lock_ff`` print ``acquire_to_lock_cycles`` and pass
       only with lock within 4 µs of the start, and the model's lock time is
       held by the row ``lock_time`` at every corner and both wire scales (see
       R1).
   * - R3
     - The fine unit in hertz spreads 2.3 to 2.6 over the corners against the
       2 to 1 bandwidth window, and α/β = 1/32 with 1.5 cycles of latency gives
       1.04 dB of peaking.
     - serious
     - Count the fine unit after the search and scale the tracking β and α.
       Design from a self-consistent σ, with α/β between 1/64 and 1/128.
     - The logic-bench cases ``gain_half`` and ``gain_double`` scale the fine
       gain by 0.5 and 2 and pass only when the loop locks and the counted β
       lies in the range that spreads within two counts of the true spread
       give. The bandwidth was repaired by the gain servo (K5). The ``model``
       bench holds ``model.bandwidth_mhz`` and ``model.peaking_db`` under the
       rows ``tracking_bandwidth`` and ``jitter_peaking`` at every corner and
       both wire scales, met at 7.42 to 7.85 MHz and 0.83 to 0.99 dB (the
       peaking from reference tones, T6) in the clean-clone CI run of commit
       b4657f1. ``make model-noise`` runs the
       model with every noise input halved and doubled, and the logic-bench
       cases ``servo_noise_half`` and ``servo_noise_double`` run the servo on
       the RTL and pass only when the model's transfer at the RTL's β lies
       within 5 to 10 MHz. α is β/64 by default, and the logic-bench case
       ``registers`` checks that reset value of TRACK_GEAR.
   * - R4
     - A 50 ± 1% ring duty target alone is 1.67 ps of I-to-Q error, the
       converter skew had no budget line, and the spacing budget summed to 3.7
       to 4.7 ps.
     - serious
     - ``c2d`` couples the ring through a capacitor into a self-biased
       inverter, and duty error plus skew at the clock pairs stays within
       0.8 ps.
     - ``c2d`` is built that way, and its gain stage is self-biased behind a
       coupling capacitor of its own. The ``phases`` bench prints
       ``duty_error_ps`` beside ``spacing_error_ps`` over 16 seeds at every
       corner and both wire scales. The row ``phase_spacing`` holds the
       spacing at 3 ps and was met at 2.03 to 2.70 ps in the clean-clone CI
       run of commit 749eef1. The duty error at the worst seed was 1.06 to
       1.15 ps in the clean-clone CI run of commit 77877ab, over the 0.8 ps
       line (datasheet, Lane phases under mismatch). No row holds duty error
       plus skew to 0.8 ps, so that line of the budget is printed but not
       judged. The project row ``systematic_spacing`` holds
       ``systematic_spacing_ps`` at 0.5 ps with no mismatch.
       ``make crossings`` runs ``c2d`` and ``cml_div`` at the four corner
       crossings, where the duty error of ckp/ckn stays within 0.62 ps and the
       skew reaches 1.51 ps at ff_hot_low (commit 9265fa5, datasheet,
       Crossings). ``tests/test_phases_bench.py`` and
       ``tests/test_bench_cml_div.py`` test the duty and skew measures.
   * - R5
     - At FF, -40 °C and cap_scale 0.8 the lowest band runs at 5.1 to
       5.5 GHz, and doubled wire loads take 1% more.
     - serious
     - Span 2.55 to 11.2 GHz at TT with 128 bands.
     - The ``dco`` bench holds ``dco.fmin_ghz`` and ``dco.fmax_ghz`` under the
       rows ``dco_low_end`` and ``dco_high_end`` at every corner, at -40 and
       125 °C and at wire scales 1 and 2. In the clean-clone CI run of commit
       749eef1 the lowest band reaches 4.51 GHz at ff and -40 °C, where
       cap_scale is 0.8, and the top of the range is 7.98 GHz at ss, 125 °C
       and wire scale 2.
   * - R6
     - A switched 34 aF fine capacitor shares its node with the wire load, so
       its weight falls 36% at wire_scale 2, and a fixed BAND_STEP is off by
       about 90 codes after a drift move.
     - serious
     - MOS varactor fine units in 15 equal cells and 5 binary bits, a
       thermometer-coded low band, and BAND_STEP learned after each move.
     - The fine and band banks are built that way. The ``model`` bench
       measures the fine curve and the band step on transistors at both
       temperature ends and prints ``model.fine_dnl_codes``,
       ``model.fine_min_step_codes`` and ``model.band_step_codes`` at every
       corner and both wire scales, and the project row ``fine_monotonic``
       holds the smallest step (see C1). BAND_STEP is learned before lock and
       after every move. The logic-bench case ``drift`` passes only when three
       moves relearn it within 8 codes of the tuning's own step with no slip
       and ``lock`` held, and the twin cases ``carry`` and ``carry_near`` of
       ``tests/test_logic_twin.py`` check a move across a carry on the RTL.
       The row ``temperature_ramp`` gave 0 slips at every corner and both wire
       scales in the clean-clone CI run of commit 749eef1. The ramp's largest
       phase error while ``lock`` is high (``model.ramp_peak_error_ps``,
       project row ``ramp_peak_error``) is not met (pending
       ``pll:spec:ramp_peak_error``, see K3).
   * - R7
     - A transistor lock run starting 16 codes off takes about 8,600 cycles,
       or 4.6 hours a corner.
     - serious
     - Start in the tracking gear at the lock code plus 2 with a 20 ps error,
       print the CPU time, and keep a two-run fallback beyond 20 minutes.
     - The ``lock`` bench prints ``lock.cpu_s`` and the CPU of each of its
       runs at every corner, and ``tests/test_lock_bench.py`` checks that each
       part's CPU follows its run. The whole settling on transistors took 2596
       to 3211 s of CPU a corner in the clean-clone CI run of commit f594bcb
       (datasheet, The whole settling on transistors), so CI runs the two-run
       form, a settling run with the behavioural oscillator and dividers
       fitted at the corner and ten reference cycles on transistors. In the
       clean-clone CI run of commit 749eef1 the ten cycles on transistors took
       258 to 299 s of CPU and the whole bench 801 to 1050 s a corner
       (okapi-quad, CI time and CPU). The start is now a frequency step from
       zero phase error (K1). The whole transistor settling is
       ``make lock-full``.
   * - R8
     - A ÷3 output high for a third of its period makes the detector say late
       two times in three while the DCO slips, so the wide gear never locks
       from 20 to 90 MHz off.
     - serious
     - ``tspc_div`` combines the ÷3 with a copy retimed on the opposite edge,
       so ``fdiv`` has a 50% duty cycle.
     - ``tspc_div`` is built that way, and its block bench (``make tspc_div``)
       prints ``duty_error_ps`` at 2.5, 3.0 and 3.5 GHz of input. At commit
       9265fa5 the worst ``fdiv`` duty error was 8.5 to 17.3 ps of the 4 ns
       period over the corners and temperature ends (datasheet, Blocks), and
       10.0 to 14.8 ps at the four corner crossings (``make crossings``,
       datasheet, Crossings). ``tests/test_bench_tspc_div.py`` tests the duty
       measure. The model's detector samples an ``fdiv`` that is high for
       exactly half its period, so its lock from reset over 200 start phases
       (row ``lock_time``, see R1) shows that the wide gear locks with the
       repaired divider, but it does not carry the measured duty error. No run
       on transistors takes the wide gear through the divider while the DCO
       slips.
   * - R9
     - With the DCO 100 MHz fast in the tracking gear, lock is declared on a
       slipping loop, and a calibration that cannot succeed loops forever.
     - serious
     - Lock needs 384 ± 1 ``fcnt`` edges in each of two 64-cycle windows, and
       three searches without lock set ``cal_fail``.
     - Lock detect is built as the fix states. The logic-bench case
       ``offset_100mhz`` puts the nearest band 100 MHz fast with too short a
       fine range to reach 6 GHz, and ``unreachable_low`` and
       ``unreachable_high`` put every band below or above 6 GHz. Each passes
       only when the logic ends in FAIL with ``cal_fail`` high, ``lock`` never
       high and the codes frozen, and ``no_fine_gain`` does the same for a
       fine bank with no gain. The rows ``logic_bench`` and ``logic_cases``
       judge the bench, which passed 22 of 22 cases in the clean-clone CI run
       of commit 749eef1. The twin cases ``stuck_detector`` (three searches,
       then FAIL), ``out_of_range`` and ``slow_slip`` (loss of lock from the
       phase sum alone) of ``tests/test_logic_twin.py`` compare the RTL with
       the twin.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A search that ends 84 codes off, loaded at each gear shift with the
       integrator's 32-cycle mean, starts the tracking gear about 15 codes
       off, because the mean averages in the slew. The phase error grows to
       about 0.8 ns and first returns near cycle 1200.
     - serious
     - At a gear shift the integrator takes the mean of its values at the
       last two decision reversals of the gear that ends (the centre of its
       limit cycle), and keeps its value where that gear saw fewer than two
       reversals.
     - The closed-loop case of the loop filter's Icarus testbench
       (``tb/loop_filter/tb_loop_filter.sv``, run by
       ``tests/test_loop_filter.py`` and ``make logic``) starts 84.4 codes
       above and below the lock code, checks that the tracking gear starts
       within 3 codes of it and that the phase error stays within 5 ps over
       the last 256 cycles, and prints the start that a 32-cycle mean would
       give beside it. ``tests/test_model_filter.py`` checks the twin's rule
       (``test_shift_starts_from_mean_of_turning_points``). Drift tracking is
       built, and the same rule applies at the gear shifts after each band
       move. The logic-bench case ``drift`` and the row ``temperature_ramp``
       cover the moves (see R6), and the ramp's largest phase error while
       ``lock`` is high is not met (pending ``pll:spec:ramp_peak_error``).
   * - S2
     - The divider free-runs through SEARCH and GAIN, so its edge can start
       1.9 ns from the reference. Gear 64/4 then drives the integrator 128
       codes off, and the tracking gear starts about 70 codes off and slips,
       so lock takes about 5 µs.
     - serious
     - On entering ACQUIRE the sequencer restarts ``tspc_div`` from a
       reference edge, and the model includes that release and its timing
       uncertainty.
     - The sequencer holds ``div_rstb`` low for two cycles on entering ACQUIRE
       (datasheet, Logic). The model restarts its divider with the delay from
       release to the first ``fdiv`` edge that the ``model`` bench measures on
       transistors at each corner and wire scale (``model.restart_delay_ps``,
       245 to 481 ps in the clean-clone CI run of commit de6722c, datasheet,
       Loop model). The logic-bench case ``start_phases`` sweeps that delay
       over the whole reference period in eight steps and passes only when
       every run locks within 4 µs, and ``gears_default`` and
       ``gears_written`` check that the filter waits RESTART_CYCLES plus
       DECISION_DELAY edges after the load. ``tests/test_model_analog.py``
       (``test_restart_after_divider_reset``) and
       ``tests/test_loop_blocks.py`` (``test_divider_known_answer``,
       ``test_fdiv_running_in_reset_fails``) test the model's restart and the
       delay's measure. The restart has no row of its own and is judged
       through the rows ``lock_time`` and ``logic_bench``.
   * - S3
     - A frozen loop passes a lock check that needs only 16 cycles within
       ±10 ps, where the 20 ps start error and the +2-code frequency step
       have opposite signs.
     - serious
     - The divider starts 20 ps ahead of the reference, so the DCO's +2-code
       step drives the error further out, and lock needs the error within
       ±10 ps for at least 64 cycles to the end of the run, with decisions of
       both signs there.
     - The ``lock`` bench's verdict needs the phase error within ±10 ps for at
       least 64 cycles to the end of the run, with decisions of both signs
       there, and an integrator that has moved by the start step within 1
       code. In ``tests/test_lock_measure.py`` a frozen loop, one-sided
       decisions, a short hold and a dead integrator fail it
       (``test_a_frozen_loop_is_not_locked``,
       ``test_one_sided_decisions_are_not_locked``,
       ``test_short_hold_is_not_locked``,
       ``test_a_loop_whose_integrator_never_moves_is_not_locked``). The start
       is now a frequency step of 4 to 8 proportional steps from zero phase
       error (K1), so a frozen loop's error leaves the window. The rows
       ``lock_typical`` and ``lock_every_corner`` hold ``lock.locked``, and in
       the clean-clone CI run of commit 749eef1 the settling runs held 55, 62
       and 96 cycles beyond the 64 needed at tt, ss and ff.

Review of the first cut
-----------------------

The first cut was read and run again before the logic and the model were
built. These findings were repaired first.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The fine bank was not monotonic. At tt, 25 °C and band 36 the step
       from code 127 to 128 fell from 5944.8 to 5915.2 MHz (about 60 mean
       steps backwards), and the steps at 256, 288 and 384 were backwards
       too. The same step fell at ss, 125 °C and at ff, -40 °C, and drift
       tracking keeps the fine code between 128 and 384, across exactly
       these steps. Cells 4 and 12 hung on 2-fin decode outputs while the
       others sat on stacks of 16-fin devices, and a weakly held line let
       the varactor charge dilute its capacitance.
     - serious
     - The decode only drives gates, and every varactor line has one final
       inverter with one fin for each 4 varactor fins, so every line moves
       by the same fraction of its swing and the binary weights hold.
     - The fine bank is built that way. ``make fine-bank``
       (``benches/dco/fine_bank.py``) steps across every 32-code and low-bit
       boundary at -40 and 125 °C. The ``model`` bench measures the same
       boundaries at both temperature ends of every corner and wire scale and
       prints ``model.fine_min_step_codes`` and ``model.fine_dnl_codes``. The
       project row ``fine_monotonic`` holds the smallest step at 0.25 mean
       steps or more, and was met at 0.91 to 0.98 in the clean-clone CI run of
       commit 749eef1. ``tests/test_dco_points.py`` catches a backward step
       and a double step at a cell, and unequal steps in both orders. The
       fault ``fine_polarity`` inverts the code lines and is aimed at the
       project row ``lock_time_typical``, which it failed with a lock time at
       the 10 µs horizon in that run.
   * - C2
     - The ``lock`` verdict hung on one cycle. At tt the error entered the
       ±10 ps window at cycle 44 of 108 and held 65 of the 64 cycles
       needed, the start step was set in codes (so it scaled with the
       corner's fine step), and the start code was accepted within ±½
       code.
     - serious
     - The start is 1 MHz above 6 GHz: open-loop runs of the whole deck at
       whole fine codes find the two neighbouring codes that bracket it,
       and the logic starts its integrator between them (a fraction in
       1/1024 of a code, which the sigma-delta turns into the mean code),
       so the start lies within 1/2048 of the pair's step of 1 MHz and is
       accepted only within ¼ of that step. The bench measures the
       detector, divider and code path itself and runs the model from that
       start with its own sweep's tuning; the run lasts the model's
       settling time plus a quarter, then 64 cycles of hold and 32 more.
       The start edge is placed on the open-loop run at the same step cap
       as the closed loop, and a stall reruns the start search, the model
       and the closed loop together at the next cap. A loop whose
       integrator does not move by the start step within 1 code fails.
     - The bracketing start of this fix was later replaced by the frequency
       step from zero phase error of K1, and the run length and the integrator
       check were kept. ``tests/test_lock_bench.py`` covers the start code as
       a whole code and fraction, a falling law that gives no start, the run
       length (the model's settling plus a quarter, then 64 and 32 cycles),
       the comparison with the model in percent and without a figure, a stall
       that reruns the placement and the loop at the next cap, the start
       factor held to 4 to 8 steps, and the logic's fractional start.
       ``tests/test_lock_measure.py`` covers the integrator check,
       ``tb/loop_filter/tb_lock_logic.sv`` the fractional start in Icarus, and
       ``tests/test_model_loop.py`` the model's. In the clean-clone CI run of
       commit 749eef1 the settling runs held 55, 62 and 96 cycles beyond the
       64 needed at tt, ss and ff. With the whole settling on transistors and
       the earlier start (``make lock-full``, clean-clone CI run of commit
       f594bcb) they held 38, 39 and 40 cycles beyond the 64.
   * - C3
     - The whole deck at ff and -40 °C stopped on a stalled time step
       between 1.0 and 2.3 ns at every step cap, and the tt lock run
       stalled twice in a CI run.
     - serious
     - Every deck that runs the oscillator caps the step at 100 points a
       6 GHz cycle (1.67 ps) instead of 50, as the divider decks already
       did, with ``.option reltol=2e-4`` in every deck of every bench,
       never chosen per corner. The detector's own deck at ff and -40 °C
       stopped at a 3 ps cap and runs at 2 ps; on the whole deck band 63
       still stopped at 2.5 ps and ran at 2 ps. The kit's gate tunnelling
       current switched off in a scratch copy of its card also ran the
       detector deck, so the stall is tied to that part of the model (see
       the design failures). The rerun ladder stays, and each run prints
       its reruns.
     - ``tests/test_bench_solver.py`` holds the one relative tolerance in
       every bench deck and the one step cap in every deck that runs the
       oscillator, and ``tests/test_lock_bench.py`` checks that a stall reruns
       the placement and the loop at a lower cap. The ``lock`` bench prints
       ``lock.retries``, which was 0 at tt, ss and ff with the whole settling
       on transistors in the clean-clone CI run of commit f594bcb (datasheet,
       The whole settling on transistors). In the clean-clone CI run of commit
       749eef1 the two-run form locked at every corner, and the ``model`` and
       ``dco`` benches ran the oscillator at both temperature ends of every
       corner. The whole settling on transistors at this cap took 2596 to
       3211 s of CPU a corner in the run of commit f594bcb, which is why CI
       runs the two-run form (see R7).
   * - C4
     - The ``tspc_div`` input coupling comment claimed 0.9 of the swing
       where 2 fF into about 1.3 fF of gate passes about 0.6 at the
       inverter threshold, and at ss and -40 °C the I swing is about
       250 mV, while the divider's bench drove it from a stand-in stage.
     - moderate
     - The comment gives the measured ratio. The divider was run from the
       real ``cml_div`` and ``bias`` and kept at its size.
     - ``make tspc-chain`` (``benches/tspc_div/chain.py``) runs the divider at
       ss and -40 °C from the real ``c2d``, ``cml_div``, ``bias`` and lane
       buffers. At commit 9265fa5 its input gates received 196 mV, 0.83 of the
       237 mV I swing, and 162 mV with the swing cut by 20%, and the divider
       still divided with a 70% cut (66 mV at the gate) and stopped at 80%. At
       ff_slow_rc the gate swing was 163 mV, and 134 mV with a 20% cut
       (datasheet, Crossings). ``tests/test_tspc_div_chain.py`` tests the
       chain's measures.

Review of the corners
---------------------

The landed logic, model and corner benches were read again as at a design
review, and a clean clone's CI was run with an empty HOME. The repairs of the
tracking gear (K1 to K5 and K9), the junctions (K6) and the divider's balance
(K8) come after the CI budget (K7), in that order, because each of them adds
runs to CI.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - ``model_peak_error`` measures the preset. Its peak is taken over every
       cycle from cycle 0, which holds the injected 20 ps, and the 1 MHz
       step drifts less than the bench's proportional step, so halving or
       doubling the model's gain would stay within 20%.
     - serious
     - Start from zero phase error with a frequency step of at least twice
       the proportional step, take the peak after the start cycle, and
       compare the model with the transistor cycles as well.
     - ``lock`` bench: the start is a frequency step of 4 to 8 proportional
       steps from zero phase error, chosen by the model so that the peak is
       at least 1.2 times the 10 ps window; the peak leaves out cycle 0; the
       model is compared with the transistor check cycle by cycle
       (``lock.model_check_rms_ps``). ``signoff sim`` on the merged bench:
       starts of -4.0 and -4.5 steps at tt and ss, peaks 13.1 and 16.3 ps,
       model within 2.0% and 0.7% of the settling run's peak and 0.05 ps
       rms of the check; the clean-clone CI run gives every corner
       (datasheet, Closed loop). Tests in ``tests/test_lock_bench.py``.
   * - K2
     - The transistor loop never runs the product's tracking gear: the
       ``lock`` bench fixes β = α = 32 sixteenths, 8 to 11 times the gain that
       the logic derives at each corner.
     - serious
     - Run the settling run and the transistor check at the β and α that
       the logic derives at the corner, and print the decisions' statistics.
     - ``lock`` bench: β and α come from the logic's gain count on the
       bench's own fine law (codes 0, 128, 384 and 511 on transistors),
       66 and 58 in 1/256 of a code at tt and ss, with the servo held; the
       check prints the decisions' sign-change rate beside the model's.
   * - K3
     - A drift move while LOCKED runs gear 0 with ``lock`` high, and the
       first move at ss starts 55 codes off, so a lane sees tens of ps for
       about 0.4 µs a move while lock is reported.
     - serious
     - Learn BAND_STEP before the first move, keep moves in the narrow
       gears, and print the ramp's peak phase error while ``lock`` is high
       as a model figure with a project row.
     - Built, row not met (pending ``pll:spec:ramp_peak_error``). Before
       lock the sequencer acquires in the neighbouring band and returns,
       and writes BAND_STEP from the two settled codes, avoiding a carry
       into the binary cells while the other side has room; a move runs
       gear 2, widened to gear 1 after six equal decisions, and relearns
       the step, from a carry only within an eighth of the step held (twin
       and RTL bit-exact, ``tests/test_logic_twin.py`` with the ``carry``
       and ``carry_near`` cases; gear sequence in the logic bench's
       ``gears_default`` and ``gears_written``; drift case). The band
       bank's binary plates were re-sized so that a carry steps as one unit
       (within 2% on transistors, 30 to 70% larger before), and the model
       bench measures every band of the ramp's path. The project row
       ``ramp_peak_error`` holds ``model.ramp_peak_error_ps`` at 10 ps; the
       clean-clone CI run of commit b4657f1 gave 7.8 to 17.5 ps over the
       corners and wire scales (117 to 137 ps before the repairs), with the
       lock time at 3.75 to 3.80 µs. Seven attempts are in the design
       failures (Drift moves disturbed the lanes while lock was high). On
       the logic's twin a move gear of 4 β with the step extrapolated from
       the last two moves came within 10 ps but at the first move at ss
       (10.7 / 12.5 ps); it is not in the RTL.
   * - K4
     - The tracking gain is quantised in 25 to 33% steps, and the spread
       count moves β between 3 and 4 with the start phase alone.
     - serious
     - More fractional bits, rounding and a longer count, so that
       quantisation and count error stay under 5%.
     - Met in the logic and the model. β has 8 fractional bits and α 14,
       the gain is counted over 160 cycles, and β is rounded half up, so
       that count and rounding stay within 4.8% at every corner (datasheet,
       Logic). The RTL's long division matches the twin over 11,600 pairs
       of count, spread and target, and the twin's arithmetic is tested
       at spreads of 12.375, 12.5 and 12.625 and at both clamps
       (``tests/test_logic_twin.py``).
   * - K5
     - The tracking bandwidth misses 5 to 10 MHz at every corner (1.9 to
       4.3 MHz), because the detector's noise lowers the bang-bang gain, and
       the one-seed transfer estimate is not monotonic in β.
     - serious
     - Average the transfer over several seeds and set the tracking gain
       from the decisions themselves, with the noise inputs halved and
       doubled as well.
     - Met. A gain
       servo compares the decisions with a known dither and holds the loop
       gain normalised to the detector's noise (datasheet, Logic, with its
       equation); RTL and twin agree bit for bit (``tests/test_model_filter.py``,
       ``tests/test_logic_twin.py``, case ``servo``), and the loop filter's
       testbench checks the dither and each window's request with known
       answers. The transfer is summed over 8 seeds with the seeds' spread of
       the bandwidth printed (``model.bandwidth_spread_mhz``), and the
       peaking is read from reference tones (T6).
       In the clean-clone CI run of commit b4657f1 the bandwidth is 7.42 to
       7.85 MHz and the peaking 0.83 to 0.99 dB at every corner and wire
       scale (``tracking_bandwidth`` and ``jitter_peaking`` met). With every
       noise input halved or doubled the bandwidth stays within 7.13 to
       7.97 MHz and the peaking under 1 dB but at ss with the noise doubled,
       1.14 / 1.04 dB (``benches/model/noise_scale.py`` on the parameters of
       the clean-clone CI run of commit 1c50e69; datasheet, Loop model). The logic
       bench runs the servo on the RTL with the noise halved and doubled
       (7.8 and 7.5 MHz from the model at the RTL's β) and held at its lower
       bound, still locked.
   * - K6
     - No device has a junction area, so no transistor figure includes
       source or drain junction capacitance, and with estimated areas the
       ring ran 5.55 instead of 6.01 GHz at band 35 (tt).
     - serious
     - Areas and perimeters on every device from one stated geometry, the
       ring re-sized, every row measured again.
     - Met. Every device of the blocks and of the benches' own decks
       carries ``asej``, ``adej``, ``psej`` and ``pdej`` from one geometry
       (27 nm of fin pitch a fin by 34 nm of diffusion), and ``make
       junctions`` checks every netlist for it (``tests/test_junctions.py``)
       and shows 1.13 fF added on an off ``cml_buf`` drain. The ring's fixed
       load went from 74 to 48 fF a node (ss top at 125 °C and wire scale 2
       7.63 GHz, against 7.64 before), and the band3 to band6 plate drivers
       were enlarged, because the switch junctions clamp the off plates at
       start-up (design failures, Ring drifted after start-up with the
       junctions). Every row was measured again in the clean-clone CI run
       of commit 77877ab (okapi-quad, Results; datasheet), the crossings and
       block benches were run again (datasheet, Crossings and Blocks), and
       every block works at every corner and crossing with them.
   * - K7
     - The clean-clone CI of commit a249323 took 103 min 14 s of wall and
       10.7 CPU-hours on 8 cores, near the 120 minutes that a landing
       allows, and the two circuit faults reran the whole ``model`` and
       ``dco`` benches at every point.
     - serious
     - Aim each fault at a row of a short run, make the benches measure
       only what their figures need, share the cores once, and hold the
       whole CI to a CPU budget.
     - Partly met. The faults run one point each, at the project rows
       ``band_overlap_typical`` and ``lock_time_typical``; every ngspice
       run takes a core from one pool (``tests/test_spice_run.py``); the
       ``dco``, ``phases``, ``model`` and ``lock`` benches were cut to 150
       to 255, 221 to 258, 495 to 616 and 1129 to 1313 s a job. The
       clean-clone CI run of commit 2b8e798 took 36 min 28 s and 3.44
       CPU-hours on 8 cores, with the same rows met and the three faults
       caught (fault stage 326 s of wall), over the aim of 30 minutes and 3
       CPU-hours (pending ``ci_budget``; okapi-quad, CI time and CPU). The
       decoders stayed in the DCO: without them a point run took 16% less
       CPU, too little for a change of the blocks' ports.
       With the junctions, the clean-clone CI run of commit 77877ab took
       42 min 38 s and 3.82 CPU-hours, about 115 minutes on 2 cores. The
       clean-clone CI run of commit 1c50e69 took 77 min 14 s and 6.73
       CPU-hours on a machine that runs these jobs at about 0.6 of the speed,
       about 200 minutes on 2 cores of that speed, and that of commit b4657f1
       51 min 46 s and 4.48 CPU-hours, about 135 minutes on 2 cores.
   * - K8
     - The divider's balance is carried by fixed 1.5 fF capacitors on i and
       ib, while the two latches differ by 5% in current.
     - moderate
     - Show the spacing with equal latches, with the present latches, and
       with latches sized for the load and no fixed capacitor, and keep the
       one that balances with the least added load.
     - ``systematic_spacing_ps`` of the ``phases`` bench under the project
       row ``systematic_spacing`` (0.5 ps at every corner and both wire
       scales), and ``make balance`` (``benches/cml_div/balance.py``), which
       compares equal latches with the sized ones at tt, ss and ff (datasheet,
       Converter and divider). The fixed capacitors are gone; the 0.2 ps aim
       is missed at four temperature ends by up to 0.26 ps, through the
       converter's duty.
   * - K9
     - The transistor check's rule that the error shrinks over its ten
       cycles rejects a correct loop under a frequency step.
     - serious
     - Hold the transistor cycles to the settling run's trajectory within a
       stated tolerance, with the code moving the right way.
     - ``benches/lock/measure.py``: every check cycle within 1 ps plus a
       quarter of the settling run's largest error over those cycles, six
       ``fcnt`` edges a cycle, decisions beyond 3 ps of the error's sign,
       and the code moving against the step over the check's second half.
       ``tests/test_lock_measure.py`` passes a growing-then-shrinking
       trajectory and fails one that leaves it, a code moving the wrong way
       and garbled input.

Review of the tracking gear
---------------------------

The landed gain servo, its RTL, twin and model, and the corner benches with
junctions were read again as at a design review, a clean clone's CI was run
on a second 8-core machine, and the servo was run on seeds and noise scales
that no bench uses.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - From the counted β the servo moved 1/32 a 1,024-decision window, and
       stayed more than 15% from its end value until 41 µs after ``lock`` at
       tt and 127 µs at ss.
     - moderate
     - Six fast gears of one window each at four times the dither, stepping
       β by eighths of itself by the size of the error, then a settled gear
       of 1/64 a 4,096-decision window (datasheet, Servo gears).
     - ``servo_settle_us`` of the ``model`` bench under the project row
       ``servo_settle`` (20 µs at every corner and both wire scales);
       ``make model-noise`` records it with every noise input halved and
       doubled (on the parameters of the clean-clone CI run of commit
       aea74ac, 6 of 12 such runs stay over 15% past 20 µs, up to 284 µs:
       design failures, Gain servo wandered with the noise halved or
       doubled); the row itself is met, at most 9.7 µs in that run; the
       logic-bench case ``servo_settle`` runs the RTL from lock;
       the loop filter's Icarus bench and the twin tests cover every gear,
       request size and window length.
   * - T2
     - One seed whose own transfer has no -3 dB point stopped the pooled
       figure.
     - moderate
     - The pooled figure comes from the spectra summed over every seed; a
       seed that cannot be read is counted and printed as
       ``transfer_unread_seeds``.
     - ``tests/test_model_loop.py`` reads a pool with one such seed and fails
       garbled spectra. On the parameters of the clean-clone CI run of commit
       94603ef at ss, wire scale 1 and β 106, seeds 132 to 139 pool to
       7.77 MHz and 0.79 dB with one seed unread (model, run by hand); the
       review's own seeds at that β all read here.
   * - T3
     - CI took twice its CPU on a second machine, and the ``lock`` bench's
       start placement alone 1,366 to 1,940 s a corner there.
     - serious
     - Place the start from the oscillator's points and the lock code, and
       give each job's CPU in the README.
     - The ``lock`` bench searches the band from two reference bands and the
       dco points, and one held whole-deck run at the start code places the
       reference edge on the transistor divider's edge and reads the start
       frequency (126 to 141 s of CPU a corner in the clean-clone CI run of
       commit 94603ef). The README lists every job's CPU from the benches'
       own figures, generated from the run by ``benches/report/spec_table.py``
       (``make tables``, tested in ``tests/test_spec_table.py``). The
       budget of 3 CPU-hours is not met (pending ``ci_budget``): the
       clean-clone CI run of commit b4657f1 took 4.48 CPU-hours, that of
       commit 1c50e69 6.73 on a machine at about 0.6 of the speed of the one
       of commit 749eef1 (3.68).
   * - T4
     - The CML tail's headroom was never shown.
     - moderate
     - Print each tail's and latch device's Vds against its vdssat at the
       sign-off corners and the crossings.
     - ``make headroom`` (``benches/cml_div/headroom.py``, its deck written
       into the run folder with relative includes) and
       ``tests/test_headroom.py``. The divider and lane tails leave
       saturation at the clock crossings at ss, at ff at 125 °C and 0.665 V
       and at ss with the fast passives (datasheet, Divider headroom); a
       resize of the bias family by 2 and 3 did not clear them and was not
       taken (design failures).
   * - T5
     - Each lane's 24-fin tail (6 mV σ) spread the lane swings 26% at ff,
       unseen because the four lanes shared one draw.
     - serious
     - Four-high 88-fin tail stack, and a draw for every instance.
     - ``swing_match`` of the ``phases`` bench.
   * - T6
     - The peaking, read from spectra summed over 2.2 MHz, hid a peak of
       0.83 to 0.99 dB.
     - moderate
     - Read the peaking from paired reference tones.
     - ``jitter_peaking`` on the tones; damping changes left out (design
       failures).
