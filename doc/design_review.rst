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
     - Not built yet: model ``lock_time`` over many start phases and the
       logic-bench case with the target within one count of a tested band
       (pending ``pll:spec:lock_time``, ``pll:spec:logic_bench``). ``tspc_div``
       brings out ``fcnt``, and the ``lock`` bench counts 6 ``fcnt`` edges in
       every reference cycle.
   * - R2
     - The wide gear hands over 10 to 14 codes from lock and the tracking
       integral takes 1,000 to 3,000 cycles, so lock from reset takes 5.8 to
       15 µs.
     - serious
     - Step through gears 64/4, 16/1 and 4/¼ for 32 cycles each and load the
       integrator at each shift. The load rule was changed again after the
       second review (S1).
     - The gear table and the shift rule are in the loop filter and its
       Icarus testbench (``tests/test_loop_filter.py``). Model ``lock_time``
       and the logic-bench case timing ACQUIRE to lock are not built yet.
   * - R3
     - The fine unit in hertz spreads 2.3 to 2.6 over the corners against the
       2 to 1 bandwidth window, and α/β = 1/32 with 1.5 cycles of latency gives
       1.04 dB of peaking.
     - serious
     - Count the fine unit after the search and scale the tracking β and α.
       Design from a self-consistent σ, with α/β between 1/64 and 1/128.
     - The GAIN state and the logic-bench cases with the DCO gain halved and
       doubled pass. Model ``tracking_bandwidth`` and ``jitter_peaking`` at
       every corner and wire scale 1 and 2: the bandwidth is missed at every
       corner and the peaking at ss and at ff with wire scale 1 (CI run of
       commit cb9ec88), with the noise estimated from device noise, because
       the detector's gain falls with the sampling noise and the gain count
       corrects only the oscillator's gain (pending, see the design
       failures).
   * - R4
     - A 50 ± 1% ring duty target alone is 1.67 ps of I-to-Q error, the
       converter skew had no budget line, and the spacing budget summed to 3.7
       to 4.7 ps.
     - serious
     - ``c2d`` couples the ring through a capacitor into a self-biased
       inverter, and duty error plus skew at the clock pairs stays within
       0.8 ps.
     - ``c2d`` is built that way, and its gain stage is self-biased behind
       a coupling capacitor of its own, so that the input stage's offset
       does not set its threshold. The ``phases`` bench over 16 seeds
       prints ``duty_error_ps`` and ``spacing_error_ps``; with the first
       cut's converter the worst seed gave 2.9 ps of duty and 5.1 ps of
       spacing error. After the re-sizing (Design failures, Lane spacing
       over the 3 ps limit) the runs by hand at commit 0369bdf give about
       1.0 ps of duty at the worst seed, still over the 0.8 ps line, and
       ``phase_spacing`` is met at every corner and both wire scales
       (2.01 / 2.01, 2.37 / 2.41 and 1.74 / 1.84 ps at tt, ss and ff). The
       crossings give a duty error within 0.8 ps with no mismatch, and a
       skew of up to 1.27 ps at ff_hot_low (first cut's converter).
   * - R5
     - At FF, -40 °C and cap_scale 0.8 the lowest band runs at 5.1 to
       5.5 GHz, and doubled wire loads take 1% more.
     - serious
     - Span 2.55 to 11.2 GHz at TT with 128 bands.
     - ``dco`` bench, ``dco_low_end`` and ``dco_high_end`` at every corner,
       -40 and 125 °C and wire scales 1 and 2: the lowest band reaches
       4.21 GHz at ff and -40 °C, and the top 7.64 GHz at ss, 125 °C and
       wire scale 2.
   * - R6
     - A switched 34 aF fine capacitor shares its node with the wire load, so
       its weight falls 36% at wire_scale 2, and a fixed BAND_STEP is off by
       about 90 codes after a drift move.
     - serious
     - MOS varactor fine units in 15 equal cells and 5 binary bits, a
       thermometer-coded low band, and BAND_STEP learned after each move.
     - The fine and band banks are built that way. The ``dco`` bench prints
       ``band_step_codes`` (71 to 184 codes) and ``fine_dnl_codes`` (at most
       0.41) at wire scales 1 and 2, and the model's ``temperature_ramp``
       runs with 0 slips at every corner and both wire scales.
   * - R7
     - A transistor lock run starting 16 codes off takes about 8,600 cycles,
       or 4.6 hours a corner.
     - serious
     - Start in the tracking gear at the lock code plus 2 with a 20 ps error,
       print the CPU time, and keep a two-run fallback beyond 20 minutes.
     - ``lock`` bench, which prints ``cpu_s`` at every corner. The whole
       settling on transistors took 2596 to 3211 s of CPU, so CI runs the
       two-run form: a settling run with the behavioural oscillator and
       dividers fitted at the corner, and ten cycles on transistors, whose
       CPU was 254 to 280 s in the clean-clone CI run of commit 458d444.
       The whole transistor settling is ``make lock-full``.
   * - R8
     - A ÷3 output high for a third of its period makes the detector say late
       two times in three while the DCO slips, so the wide gear never locks
       from 20 to 90 MHz off.
     - serious
     - ``tspc_div`` combines the ÷3 with a copy retimed on the opposite edge,
       so ``fdiv`` has a 50% duty cycle.
     - ``tspc_div`` is built that way and its block bench prints the duty
       error, 5.9 to 11.6 ps of a 4 ns period over the corners and
       crossings. The model's lock from reset over 200 start phases holds
       it at every corner.
   * - R9
     - With the DCO 100 MHz fast in the tracking gear, lock is declared on a
       slipping loop, and a calibration that cannot succeed loops forever.
     - serious
     - Lock needs 384 ± 1 ``fcnt`` edges in each of two 64-cycle windows, and
       three searches without lock set ``cal_fail``.
     - Not built yet: lock detect and the logic-bench cases with a fixed
       100 MHz offset and an unreachable target (pending
       ``pll:spec:logic_cases``).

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
     - Closed-loop case of the loop-filter testbench: from 84.4 codes off
       either way the tracking gear starts within 1 code of lock (a
       32-cycle mean gives 14.7 and 19.1 codes off). The same rule after band
       moves comes with drift tracking, not built yet.
   * - S2
     - The divider free-runs through SEARCH and GAIN, so its edge can start
       1.9 ns from the reference. Gear 64/4 then drives the integrator 128
       codes off, and the tracking gear starts about 70 codes off and slips,
       so lock takes about 5 µs.
     - serious
     - On entering ACQUIRE the sequencer restarts ``tspc_div`` from a
       reference edge, and the model includes that release and its timing
       uncertainty.
     - Not built yet: the sequencer and the model (pending row
       ``divider_restart``). ``tspc_div`` has the ``rstb`` input and a fixed
       delay from release to its first edge.
   * - S3
     - A frozen loop passes a lock check that needs only 16 cycles within
       ±10 ps, where the 20 ps start error and the +2-code frequency step
       have opposite signs.
     - serious
     - The divider starts 20 ps ahead of the reference, so the DCO's +2-code
       step drives the error further out, and lock needs the error within
       ±10 ps for at least 64 cycles to the end of the run, with decisions of
       both signs there.
     - ``lock`` bench, and the frozen-loop, one-sided and short-hold cases
       of ``tests/test_lock_measure.py``.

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
     - ``benches/dco/fine_bank.py`` steps across every 32-code boundary and
       every low-bit boundary at -40 and 125 °C. Smallest step in mean
       steps (tt, ss, ff): 0.82, 0.83 and 0.78 at the worse end, largest
       DNL 0.25 code. The model bench prints ``fine_min_step_codes`` and
       ``fine_dnl_codes`` at every corner and both wire scales, and the
       project row ``fine_monotonic`` holds the step at 0.25 or more. The
       fault ``fine_polarity`` inverts the code lines.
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
     - Done. ``tests/test_lock_bench.py`` covers the bracketing pair (in
       both orders, a falling or garbled pair, no pair), the next pair's
       code, the run length, the comparison with the model (a factor of
       two, both signs, a missing figure), a stall that reruns the search,
       and the logic's fractional start; ``tests/test_lock_measure.py`` the
       integrator check; ``tb/loop_filter/tb_lock_logic.sv`` the fractional
       start in Icarus; ``tests/test_model_loop.py`` the model's. Runs:
       the ``lock`` bench in the clean-clone CI run of commit f594bcb
       starts +0.9997, +1.0000 and +0.9999 MHz from 6 GHz at tt, ss
       and ff, runs 126, 123 and 130 cycles from model settling times of
       24, 21 and 27 cycles, and holds 38, 39 and 40 cycles beyond the 64
       needed. The first runs of this form took the model's band point
       from the sweep, and the model settled 32% and 52% away from the
       transistors at tt and ss, with 30 spare cycles at tt (see the
       design failures). In the two-run form that CI now runs (commit
       458d444), the settling run starts from the same codes, runs the same
       lengths and holds 39, 39 and 40 cycles beyond the 64.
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
     - Done. The ``lock`` bench locks at tt, ss and ff in the clean-clone
       CI run of commit f594bcb, with 0 reruns, and the model bench's
       oscillator runs at both temperature ends of every corner run at
       the same cap. ``tests/test_bench_solver.py`` holds the one
       relative tolerance and the one step cap in every deck. Cost: an
       8 ns tt sweep deck takes 35.5 s of CPU against 24.9 s at 50
       points, and the whole settling on transistors took 2596 to
       3211 s, which is why CI runs the two-run form (see R7).
   * - C4
     - The ``tspc_div`` input coupling comment claimed 0.9 of the swing
       where 2 fF into about 1.3 fF of gate passes about 0.6 at the
       inverter threshold, and at ss and -40 °C the I swing is about
       250 mV, while the divider's bench drove it from a stand-in stage.
     - moderate
     - The comment gives the measured ratio. The divider was run from the
       real ``cml_div`` and ``bias`` and kept at its size.
     - ``benches/tspc_div/chain.py`` at ss and -40 °C from the real
       ``c2d``, ``cml_div``, ``bias`` and lane buffers: the gate passes 0.81
       of the I swing on a full edge, 166 mV with the swing cut by 20%, and
       the divider counts 12 I cycles and 6 ``fcnt`` edges for every
       ``fdiv`` period down to a 70% cut (64 mV at the gate). At ff_slow_rc
       it gets 153 mV with a 20% cut.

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
       clean-clone CI run of commit 94603ef gave 7.7 to 24.6 ps over the
       corners and wire scales (117 to 137 ps before the repairs), with the
       lock time at 3.76 to 3.79 µs. Five attempts are in the design
       failures (Drift moves disturbed the lanes while lock was high); the
       remaining miss is gear 2's own swing with a step right to 2 to 3%.
   * - K4
     - The tracking gain is quantised in 25 to 33% steps, and the spread
       count moves β between 3 and 4 with the start phase alone.
     - serious
     - More fractional bits, rounding and a longer count, so that
       quantisation and count error stay under 5%.
     - Met in the logic and the model. β has 8 fractional bits and α 14,
       the gain is counted over 160 cycles, and β is rounded half up, so
       that count and rounding stay within 4.8% at every corner (datasheet,
       Logic). The RTL's long divisions match the twin over 13,928 pairs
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
       answers. The transfer is summed over 8 seeds with the seeds' spread
       printed (``model.bandwidth_spread_mhz``, ``model.peaking_spread_db``).
       In the clean-clone CI run of commit 32dd58b the bandwidth is 7.6 to
       7.8 MHz and the peaking 0.68 to 0.79 dB at every corner and wire
       scale (``tracking_bandwidth`` and ``jitter_peaking`` met), and 7.4
       to 8.2 MHz with
       every noise input halved or doubled (``make model-noise``). The logic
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
       42 min 38 s and 3.82 CPU-hours, about 115 minutes on 2 cores.
   * - K8
     - The divider's balance is carried by fixed 1.5 fF capacitors on i and
       ib, while the two latches differ by 5% in current.
     - moderate
     - Show the spacing with equal latches, with the present latches, and
       with latches sized for the load and no fixed capacitor, and keep the
       one that balances with the least added load.
     - Not built yet. It comes with the divider's balance work, on the
       ``phases`` bench.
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
       doubled; the logic-bench case ``servo_settle`` runs the RTL from lock;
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
       own figures. The budget of 3 CPU-hours is not met (pending
       ``ci_budget``).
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
