okapi-quad datasheet
====================

okapi-quad generates the four 3.0 GHz sampling phases of a four-way
time-interleaved ADC from a 250 MHz reference. A bang-bang digital PLL locks a
three-stage inverter-ring DCO at 6.0 GHz, a CML divide-by-2 gives the I, Q, Ib
and Qb phases, and four CML buffers drive the lanes. The design is pre-layout
on the ASAP7 predictive kit at 0.7 V ±5% from -40 to 125 °C.

Every block is transistors, and the whole logic is synthesisable
SystemVerilog with a bit-exact Python twin that runs in the loop model. The
model takes its block figures from transistor runs at each corner and wire
scale. The closed loop locks at tt, ss and ff in the specification's
two-run form (a settling run with the behavioural oscillator and dividers
and the transistor detector, and ten cycles on transistors), and with the
whole settling on transistors (see Closed loop). Every figure below names the run that made it and says whether it comes from
transistors (the schematic netlists of ``blocks/``), the model or a
behavioural run. Nothing here is extracted from a layout, and doubled wire
loads (``wire_scale`` 2) stand in for it where a figure gives both scales.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - +20%
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - -20%

Wire loads are 0.15 fF on every net inside a block, 1 fF on every net between
blocks and 5 fF on each lane route, each times ``wire_scale``, and each lane
input is 4 fF a side.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``ref``
     - input
     - 250 MHz reference, CMOS
   * - ``lane0p/n`` to ``lane3p/n``
     - output
     - lane clocks, 3.0 GHz differential CML, I, Q, Ib and Qb
   * - ``en``
     - input
     - enables the bias and the DCO
   * - ``band0`` to ``band6``
     - input
     - band code, a higher code lowers the frequency
   * - ``fine0`` to ``fine8``
     - input
     - fine code, a higher code raises the frequency
   * - ``trim0`` to ``trim3``
     - input
     - Q-pair trim capacitor, default 8
   * - ``rstb``
     - input
     - feedback divider reset, active low
   * - ``fdiv``, ``fcnt``
     - output
     - 250 MHz feedback clock and its 1.5 GHz counter tap
   * - ``early``
     - output
     - detector decision, high when ``fdiv`` leads ``ref``

Logic
-----

The logic (``rtl/``) is clocked from ``ref`` and runs the whole calibration
and the loop. The sequencer searches the band by counting ``fcnt`` edges,
counts the fine gain, presets the fine code, pulls the phase in through three
acquisition gears, tracks, and declares lock. The frequency counter runs on
``fcnt`` and reaches the reference domain in Gray code. After lock the loop
follows temperature by moving the band when the integrator leaves the middle
half of the fine range, and it learns the band step from each move.

Verilator lints the logic clean, and Yosys (``read_slang``) maps it to
3502 ASAP7 cells with 439 flip-flops, no latch, and 415 µm² of cell area
(``tests/test_logic_rtl.py``, before placement). The logic bench closes the
loop around the model at parameters measured at each corner, and passes 18
of 18 cases: lock at tt, ss and ff, a fine gain halved and doubled, 6 GHz
below, at and above a band boundary, the temperature drift, loss of lock and
relock after a half-period phase step, eight start phases, the register
block, calibration failure with the oscillator out of range low and high,
with no fine gain, and with the nearest band 100 MHz off and too short a fine
range to reach 6 GHz, and the gear schedule at
its default and written lengths. The reset bench leaves 0 outputs unknown after
reset (``signoff sim signoff/pll.toml logic`` and ``reset`` on this
revision).

.. list-table:: Ports of ``okapi_pll_logic``
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - ``ref_clk``
     - 1
     - input
     - 250 MHz reference, every register's clock except the counter's
   * - ``rst_n``
     - 1
     - input
     - reset, asserted at once and released on the second ``ref_clk`` edge
   * - ``early``
     - 1
     - input
     - detector decision, taken on the falling edge of ``ref_clk``
   * - ``fcnt``
     - 1
     - input
     - 1.5 GHz tap of the feedback divider, the frequency counter's clock
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - 4, 16, 1
     - input
     - register bus, written on the ``ref_clk`` edge
   * - ``reg_rdata``
     - 16
     - output
     - register read, one cycle after the address
   * - ``dco_en``
     - 1
     - output
     - oscillator and bias enable
   * - ``div_rstb``
     - 1
     - output
     - feedback divider reset, low for two cycles on entering ACQUIRE
   * - ``band``
     - 7
     - output
     - band code
   * - ``fine``
     - 9
     - output
     - fine code, dithered by a first-order sigma-delta in the loop
   * - ``trim``
     - 4
     - output
     - Q-pair trim of ``cml_div``
   * - ``lock``, ``cal_fail``
     - 1, 1
     - output
     - lock detected, calibration failed

.. list-table:: States
   :header-rows: 1

   * - State
     - Code
     - Action
     - Leaves
   * - RESET
     - 0
     - enables the oscillator at band 64, fine 256
     - on the next edge
   * - START
     - 1
     - lets the bias and the ring settle
     - after 32 cycles
   * - SEARCH
     - 2
     - binary search of the band over 7 trials of a 32-cycle count (target
       192 edges), then the nearer of the last two bands
     - to GAIN, or to FAIL when the count is more than 6 from 192
   * - GAIN
     - 3
     - counts 64 cycles at fine 0 and fine 511, divides GAIN_TARGET by the
       spread for the tracking β and presets the fine code for 384 edges,
       one quotient bit a cycle
     - to ACQUIRE, or to FAIL on a spread below 4 counts
   * - ACQUIRE
     - 4
     - restarts the feedback divider from a reference edge, pulls the phase
       in with the integrator held, then runs gears 0, 1 and 2 for ACQ cycles
       each
     - to TRACK
   * - TRACK
     - 5
     - tracking gear, drift moves, lock windows
     - to LOCKED after two good 64-cycle windows, to SEARCH on a count
       outside 384 ± 1
   * - LOCKED
     - 6
     - as TRACK, with ``lock`` high and the window errors summed since lock
     - to SEARCH with ``lol`` on a window outside 384 ± 1 or a sum
       outside ±2
   * - FAIL
     - 7
     - holds the codes where the failure found them, ``cal_fail`` high
     - on ``enable`` low

A return to SEARCH is an attempt, and the fourth attempt goes to FAIL.

The gears share one proportional path (β, 4 fractional bits of a fine code)
and one integrator (α, 10 fractional bits). The tracking β is
GAIN_TARGET / spread, where the spread is the count difference between fine
511 and fine 0, so the tracking gear has the same loop gain in hertz at every
corner. Gear k of acquisition uses β shifted up by 8 - 2k bits, saturated at
2047, and α = β / 16 in fine codes. The tracking α is β / 2^ALPHA_SHIFT, 1/64 of β by
default. In the tracking gear, 16 equal
decisions in a row multiply α by 4 until the run breaks, so that the
integrator can follow the temperature ramp.

.. list-table:: Registers (16-bit bus, address in ``reg_addr``)
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Meaning
   * - 0
     - CTRL
     - [0] ENABLE, [1] MANUAL, [2] HOLD
     - 0
     - ENABLE starts calibration; MANUAL drives BAND_MANUAL and FINE_MANUAL
       with the loop open; HOLD freezes the logic
   * - 1
     - BAND_MANUAL
     - [6:0]
     - 64
     - band in manual mode
   * - 2
     - FINE_MANUAL
     - [8:0]
     - 256
     - fine code in manual mode
   * - 3
     - ACQ_GEARS
     - [7:0] ACQ, [15:8] DRIFT
     - 32, 32
     - cycles of each acquisition gear, and of each gear after a drift move
   * - 4
     - TRACK_GEAR
     - [3:0] ALPHA_SHIFT
     - 6
     - tracking α = β / 2^ALPHA_SHIFT, in fine codes
   * - 5
     - GAIN_TARGET
     - [11:0]
     - 92
     - tracking β times the spread, 4 fractional bits
   * - 6
     - BAND_STEP
     - [9:0]
     - 125
     - fine codes a band move shifts the integrator by; rewritten after
       each drift move with the step learned from it
   * - 7
     - TRIM
     - [3:0]
     - 8
     - Q-pair trim of ``cml_div``
   * - 8
     - STATUS
     - [0] LOCK, [1] LOL, [2] CAL_FAIL, [6:4] STATE
     - 0
     - read only, but a write of 1 to bit 1 clears LOL
   * - 9
     - BAND
     - [6:0]
     - 64
     - band in use, read only
   * - 10
     - FINE
     - [8:0]
     - 256
     - fine code in use, read only
   * - 11
     - COUNT
     - [11:0]
     - 0
     - last count of ``fcnt`` edges (search, gain or lock window), read only

Loop model
----------

The model (``model/``) steps the loop edge by edge: the oscillator's period
from the tuning table at the code and temperature, the feedback divider and
its restart delay, the detector's offset and decision spread, and the logic
through a bit-exact twin of the RTL. The ``model`` bench measures the blocks
on transistors at its corner and wire scale (the DCO at 11 bands and across
every 32-code and low-bit fine boundary at both temperature ends, the
detector, the divider's restart and the code path's delay), writes them to a
parameter file and runs the model on them. Lock time is the worst of 200
runs from reset with fixed seeds and random start phases. The jitter
transfer is taken in the tracking gear with 0.1 ps rms of white jitter added
to the reference. The temperature ramp runs from -40 to 125 °C in 1 ms.

The DCO's period jitter and the reference's edge jitter in the model are
estimates from device thermal noise (Hajimiri, Limotyrakis and Lee, Jitter
and phase noise in ring oscillators, 1999) and from a -150 dBc/Hz floor, not
simulated noise. The estimate from the ring's impulse sensitivity function
is not built, so the model prints no integrated jitter yet.

.. list-table:: Model figures, wire scale 1 / 2 (``model`` bench on this revision, block parameters from transistors)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - tracking bandwidth (``model.bandwidth_mhz``)
     - 5 to 10 MHz
     - 7.76 / 7.76
     - 2.26 / 4.45 (missed)
     - 9.55 / 7.04
   * - jitter peaking (``model.peaking_db``)
     - at most 1.0 dB
     - 0.18 / 0.15
     - 2.44 (missed) / 0.92
     - 0.48 / 0.61
   * - lock time from reset (``model.lock_time_us``)
     - at most 4.0 µs
     - 2.91 / 2.94
     - 3.03 / 3.00
     - 2.92 / 2.92
   * - slips in the temperature ramp (``model.slips``)
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - band moves in the ramp
     -
     - 11 / 10
     - 8 / 7
     - 16 / 16
   * - reference spur (``model.spur_dbc``, stretch)
     - at most -35 dBc
     - -182 / -196
     - -183 / -173
     - -178 / -163
   * - smallest fine step (``model.fine_min_step_codes``)
     - at least 0.25 mean steps
     - 0.86 / 0.87
     - 0.87 / 0.85
     - 0.69 / 0.89
   * - largest fine DNL (``model.fine_dnl_codes``)
     -
     - 0.15 / 0.14 code
     - 0.17 / 0.21 code
     - 0.43 / 0.42 code
   * - band step (``model.band_step_codes``)
     -
     - 126 / 121 codes
     - 181 / 174 codes
     - 97 / 114 codes
   * - fine gain at the lock band
     -
     - 0.682 / 0.677 MHz
     - 0.762 / 0.753 MHz
     - 0.609 / 0.608 MHz
   * - tracking β, α (set by the gain count)
     -
     - 4, 4 / 4, 4
     - 3, 3 / 4, 4
     - 4, 4 / 4, 4
   * - divider restart delay
     -
     - 421 / 453 ps
     - 465 / 353 ps
     - 391 / 410 ps
   * - detector offset
     -
     - -0.21 / +0.33 ps
     - +0.57 / +1.73 ps
     - -0.53 / -0.29 ps
   * - detector clock to ``early``
     -
     - 56 / 71 ps
     - 81 / 106 ps
     - 41 / 50 ps
   * - reference edge to fine code line
     -
     - 44 / 49 ps
     - 62 / 72 ps
     - 32 / 35 ps
   * - DCO period jitter (estimate, wire scale 1)
     -
     - 43 fs
     - 63 fs
     - 30 fs
   * - CPU, blocks / model, one core
     -
     - 1233 / 13 s
     - 1084 / 8 s
     - 1145 / 8 s

β is in sixteenths of a fine code and α in 1/1024 of a code. The figures
come from ``signoff sim signoff/pll.toml model --corner C`` on this
revision's decks, and the clean-clone CI run of commit f594bcb gave the
same figures to the digit. The CPU times are that CI run's at wire scale
1, with the three ``lock`` runs and six ``model`` runs sharing 8 cores. With the oscillator's step
capped at 100 points a cycle instead of 50, the ss bandwidth at wire scale 2
rose from 2.18 to 4.45 MHz and its peaking fell from 1.70 to 0.92 dB, as the
gain count now sets β to 4 there.

The bandwidth at ss misses, and the peaking at ss and wire scale 1, because the bang-bang detector's gain falls as
the jitter at its input rises, while the gain count corrects only for the
oscillator's gain (see the design failures). The fine step and DNL come from
the bench's fine curve at both temperature ends, and the figure given is the
worse end.

Closed loop
-----------

The whole settling on transistors takes 41 to 54 minutes of CPU a corner
(see The whole settling on transistors, below), over the specification's
30 minutes, so CI runs the specification's two-run form in its place:

- the settling run: the whole deck with the behavioural oscillator and
  dividers of ``benches/behavioural/pll_top_behavioural.sp`` fitted at the
  corner, the detector (``bbpd``) on transistors behind kit buffers, and
  the loop filter's RTL in d_cosim. The oscillator's period is piecewise
  linear in the fine code through the bench's own open-loop runs near the
  start and its sweep's codes 128 and 384 at the lock band, the same law
  as the model's there; its phase is 6 GHz times the time plus a
  deviation that a capacitor integrates, and the dividers are exact
  fractions of that phase (÷24 for ``fdiv``, ÷4 for ``fcnt``).
- the check: every block on transistors, from the same start for ten
  reference cycles. It must show six ``fcnt`` edges in every cycle, every
  decision taken where the error is at least 5 ps with the error's sign,
  the mean fine code moving against the start error, and the error
  shrinking.

``lock.locked`` is 1 only when the settling run holds lock and the check
passes. The settling figures, the hold and the model comparison come from
the settling run; ``lock.cpu_s`` is the check's CPU, the run on transistors.

.. list-table:: Closed loop, two-run form (``lock`` bench in the clean-clone CI run of commit 458d444)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock reached and held, both runs (``lock.locked``)
     - 1
     - 1
     - 1
   * - settling run locked (``lock.settling_locked``)
     - 1
     - 1
     - 1
   * - check on transistors passed (``lock.check_ok``)
     - 1
     - 1
     - 1
   * - check: cycles with a wrong fcnt count, decisions of the wrong sign / decided cycles
     - 0, 0 / 10
     - 0, 0 / 10
     - 0, 0 / 10
   * - check: code move against the error, drop of the error (``lock.check_code_move_codes``, ``lock.check_error_drop_ps``)
     - 2.09 codes, 2.45 ps
     - 2.02 codes, 3.41 ps
     - 2.11 codes, 1.93 ps
   * - settling run against the check over its ten cycles, largest difference (``lock.check_difference_ps``)
     - 0.18 ps
     - 0.14 ps
     - 0.13 ps
   * - settling time, settling run (``lock.settle_ns``)
     - 96 ns
     - 84 ns
     - 108 ns
   * - peak phase error, settling run (``lock.peak_error_ps``)
     - 20.48 ps
     - 20.37 ps
     - 20.38 ps
   * - hold in the ±10 ps window, of 64 needed (``lock.hold_cycles``)
     - 103 cycles
     - 103 cycles
     - 104 cycles
   * - spare hold beyond the 64 (``lock.hold_spare_cycles``)
     - 39 cycles
     - 39 cycles
     - 40 cycles
   * - decisions early / late in the hold
     - 41 / 62
     - 44 / 59
     - 38 / 66
   * - start: band, whole code + fraction
     - band 35, 235 + 0.489
     - band 10, 232 + 0.621
     - band 79, 273 + 0.707
   * - start offset from 6 GHz, and the step of its code pair (``lock.start_offset_mhz``, ``lock.start_pair_step_mhz``)
     - +0.9997 / 0.710 MHz
     - +1.0000 / 0.749 MHz
     - +0.9999 / 0.615 MHz
   * - initial phase error, settling run (``lock.initial_error_ps``)
     - 20.05 ps
     - 20.01 ps
     - 20.00 ps
   * - sweep's lock code and fine step
     - 231, 0.6736 MHz
     - 227, 0.7610 MHz
     - 269, 0.6081 MHz
   * - integrator move against the start step (``lock.integrator_move_codes``, ``lock.start_step_codes``)
     - 1.70 / 1.48 codes
     - 1.54 / 1.31 codes
     - 1.93 / 1.64 codes
   * - model's settling for the start, planned (``lock.model_plan_settle_cycles``) and run length (``lock.run_cycles``)
     - 24 / 126 cycles
     - 21 / 123 cycles
     - 27 / 130 cycles
   * - model from the measured start: settling, peak error
     - 96 ns, 20.49 ps
     - 84 ns, 20.37 ps
     - 108 ns, 20.38 ps
   * - model against the settling run, settling (``lock.settle_error_pct``, at most 20%)
     - 0.0%
     - 0.0%
     - 0.0%
   * - model against the settling run, peak error (``lock.peak_error_pct``, at most 20%)
     - 0.04%
     - 0.01%
     - 0.04%
   * - CPU of the check on transistors, one core (``lock.cpu_s``, at most 20 minutes)
     - 254 s
     - 258 s
     - 280 s
   * - CPU of the settling run (``lock.settling_cpu_s``)
     - 287 s
     - 289 s
     - 295 s
   * - reruns of a stalled run (``lock.retries``)
     - 0
     - 0
     - 0
   * - CPU of the sweeps, open-loop runs and held behavioural run (``lock.setup_cpu_s``)
     - 953 s
     - 1142 s
     - 929 s
   * - CPU of the block runs for the model (``lock.blocks_cpu_s``)
     - 81 s
     - 79 s
     - 78 s
   * - wall time of the bench (``lock.wall_s``)
     - 1427 s
     - 1631 s
     - 1014 s


The bench first sweeps the oscillator on the whole transistor deck with the
logic held: bands by bisection at fine code 256, then fine codes 128 and 384
and a check code near 6 GHz, each an 8 ns run read from the ring. It then
measures the detector's offset and window, the divider's restart delay and
the code path's delay on their own decks, as the model bench does, and runs
the whole deck held at whole fine codes near 1 MHz above 6 GHz (open-loop
runs, each read from ``fdiv`` over its last 40 ns, a neighbouring pair side
by side) until two neighbouring codes bracket that frequency. The logic
starts its integrator between the two codes, with the fraction in 1/1024 of
a code that the sigma-delta turns into the mean code, so the start lies
within 1/2048 of the pair's step of 1 MHz above 6 GHz; it is accepted only
within ¼ of that step. The model then runs from the same start, with the
open-loop frequencies as its fine law near the lock code and the sweep's
codes 128 and 384 beyond them (the sweep's ring runs read about half a code
away from the open-loop runs; see the design failures). The settling run
lasts the model's settling time plus a quarter, then the 64 cycles of the
verdict and 32 more.

Both runs start in the tracking gear (β 2 codes, α 1/32 code) with the
divider edge 20 ps ahead of the reference, each placed on its own held run
at the start code (the transistor open-loop run for the check, a short
behavioural run for the settling run), which the closed-loop deck repeats
until the logic's release. The settling run and the check run side by side.
The settling run counts as locked when the phase error stays within
±10 ps for at least 64 cycles to the end of the run, with decisions of both
signs there, ``fcnt`` gives 6 edges in every reference cycle, and the mean
fine code in the hold has moved from the start by the start step within 1
code. The time step is capped at 100 points a 6 GHz cycle (1.67 ps) and the
relative tolerance is 2e-4 in both runs, as in every deck that runs the
oscillator; a run that stalls would rerun the start search, the model and
both runs together at a cap 3%, 6% or 9% lower, and none did.

Margins, from the table: the hold leaves 39, 39 and 40 cycles beyond the 64
needed at tt, ss and ff, against the 32 that the design review asks for.
The integrator moves within the tolerance of 1 code of the start step. The
model's settling time and peak error lie within 0.04% of the settling run's,
against limits of 20%; both share the fine law, so this compares the
model's detector, divider and code path with the transistor detector and
kit buffers of the settling run, not the oscillator. Over the check's ten
cycles the settling run's phase error stays within 0.18 ps of the
transistors', so the behavioural oscillator and dividers stand in for the
transistor ones to that figure at the start. No run has device noise. The
check on transistors takes 254 to 280 s of CPU, inside the architecture's
20 minutes of one core, and the whole bench 1014 to 1631 s of wall in CI
with the six ``model`` runs sharing the cores. The tt settling run's phase
error and fine code are in ``doc/plots/lock_tt.png``, drawn by
``benches/lock/plot.py`` from the CI run's ``cycles.csv``.

.. image:: plots/lock_tt.png

The whole settling on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lock-full CORNER=C`` runs the same bench with ``--form full``: the
settling run with every block on transistors, for the same length, with
``lock.cpu_s`` that run's CPU. CI ran this form on commit f594bcb, before
the two-run form; the figures below come from that run. Its settling times
equal the two-run form's settling run at ss and ff and are 4 ns (one
reference cycle) longer at tt, and its peak errors lie within 0.2 ps.

.. list-table:: The whole settling on transistors (``lock`` bench in the clean-clone CI run of commit f594bcb, when CI ran this form)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock reached and held (``lock.locked``)
     - 1
     - 1
     - 1
   * - settling time (``lock.settle_ns``)
     - 100 ns
     - 84 ns
     - 108 ns
   * - peak phase error (``lock.peak_error_ps``)
     - 20.30 ps
     - 20.39 ps
     - 20.40 ps
   * - hold in the ±10 ps window, of 64 needed (``lock.hold_cycles``)
     - 102 cycles
     - 103 cycles
     - 104 cycles
   * - spare hold beyond the 64 (``lock.hold_spare_cycles``)
     - 38 cycles
     - 39 cycles
     - 40 cycles
   * - decisions early / late in the hold
     - 41 / 61
     - 45 / 58
     - 40 / 64
   * - start: band, whole code + fraction
     - band 35, 235 + 0.489
     - band 10, 232 + 0.621
     - band 79, 273 + 0.707
   * - start offset from 6 GHz, and the step of its code pair (``lock.start_offset_mhz``, ``lock.start_pair_step_mhz``)
     - +0.9997 / 0.710 MHz
     - +1.0000 / 0.749 MHz
     - +0.9999 / 0.615 MHz
   * - initial phase error (``lock.initial_error_ps``)
     - 19.87 ps
     - 19.99 ps
     - 20.00 ps
   * - sweep's lock code and fine step
     - 231, 0.6736 MHz
     - 227, 0.7610 MHz
     - 269, 0.6081 MHz
   * - integrator move against the start step (``lock.integrator_move_codes``, ``lock.start_step_codes``)
     - 1.74 / 1.48 codes
     - 1.42 / 1.31 codes
     - 1.85 / 1.64 codes
   * - model's settling for the start, planned (``lock.model_plan_settle_cycles``) and run length (``lock.run_cycles``)
     - 24 / 126 cycles
     - 21 / 123 cycles
     - 27 / 130 cycles
   * - model from the measured start: settling, peak error
     - 96 ns, 20.30 ps
     - 84 ns, 20.35 ps
     - 108 ns, 20.38 ps
   * - model against the transistor run, settling (``lock.settle_error_pct``, at most 20%)
     - 4.0%
     - 0.0%
     - 0.0%
   * - model against the transistor run, peak error (``lock.peak_error_pct``, at most 20%)
     - 0.00%
     - 0.21%
     - 0.09%
   * - CPU of the closed-loop run, one core (``lock.cpu_s`` of that form)
     - 2596 s
     - 2448 s
     - 3211 s
   * - reruns of a stalled run (``lock.retries``)
     - 0
     - 0
     - 0
   * - CPU of the sweeps and open-loop runs (``lock.setup_cpu_s``)
     - 1034 s
     - 1251 s
     - 999 s
   * - CPU of the block runs for the model (``lock.blocks_cpu_s``)
     - 87 s
     - 83 s
     - 85 s
   * - wall time of the bench (``lock.wall_s``)
     - 3736 s
     - 3803 s
     - 4310 s

At 2596 to 3211 s of CPU a corner this form is over the architecture's 20
minutes of one core and the specification's 30 minutes, and with the ff
run waiting for a free core it held CI to 127 minutes (see the design
failures), which is why CI runs the two-run form.


Blocks
------

The block figures come from each block's own bench (``benches/BLOCK/``) on
transistors, with the load of the next stage or a stated copy of its input
devices. They are first-cut figures and are not sign-off figures.

Oscillator (``dco``, ``benches/dco/sweep.py``, TT at 25 °C only)

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band 127, fine 0
     - 2.56 GHz
   * - band 36, fine 275
     - 6.00 GHz
   * - fine step near 6 GHz
     - 0.47 MHz a code
   * - supply power at 6 GHz
     - 3.10 mW
   * - duty cycle of ``out`` at vdd/2, at its mean
     - 49.4%, 50.0%

These oscillator figures were measured on the first cut, before the fine
bank's line drivers of design review C1; on this revision the ``lock``
bench's sweep at tt puts 6 GHz at band 35, fine 242, with 0.67 MHz a code
between fine codes 128 and 384. The top band (band 0, fine 511) was measured
at 11.1 GHz on a version of the ring with 77 fF of fixed load a node,
against 74 fF now. The sweep does not
run yet at -40 °C (see the design failures), so the span over corners and
temperature is not measured.

Bias (``bias``, ``benches/bias/run_bias.py``)

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current
     - vbn
     - Start-up from en
   * - tt 25 °C
     - 49.9 µA
     - 0.361 V
     - 7.0 ns
   * - tt -40 °C / 125 °C
     - 39.4 / 62.9 µA
     - 0.338 / 0.390 V
     - 7.3 / 6.7 ns
   * - ss 125 °C / -40 °C
     - 47.5 / 31.7 µA
     - 0.386 / 0.344 V
     - 10.0 / 11.0 ns
   * - ff -40 °C / 125 °C
     - 52.3 / 85.2 µA
     - 0.339 / 0.402 V
     - 4.6 / 4.2 ns

The constant-gm current rises 1.6 times from -40 to 125 °C at TT, and every
CML tail follows it.

Lane buffer (``cml_buf``, ``benches/cml_buf/run_cml_buf.py``, 5 fF route and
4 fF lane input a side)

.. list-table::
   :header-rows: 1

   * - Corner
     - Single-ended swing
     - Delay
     - Rise time
   * - tt 25 °C
     - 292 mV
     - 7.3 ps
     - 14.3 ps
   * - ss 125 °C / -40 °C
     - 309 / 223 mV
     - 10.3 / 10.1 ps
     - 19.8 / 20.2 ps
   * - ff -40 °C / 125 °C
     - 255 / 367 mV
     - 4.8 / 4.8 ps
     - 9.6 / 9.3 ps

Converter and divider (``c2d``, ``cml_div``, ``benches/cml_div/phases_bench.py``,
clocked from a 6 GHz pulse through a kit inverter, loaded by the real
``tspc_div`` and ``cml_buf`` blocks)

.. list-table::
   :header-rows: 1

   * - Corner
     - I-to-Q spacing error, trim 8
     - Swing I / Q
     - Duty error of ckp/ckn
   * - tt 25 °C
     - +0.26 ps
     - 319 / 314 mV
     - -0.69 ps
   * - tt -40 °C / 125 °C
     - +0.32 / +0.20 ps
     - 267 / 351 mV (I)
     - -0.61 / -0.71 ps
   * - ss 125 °C / -40 °C
     - +0.29 / +0.65 ps
     - 319 / 249 mV (I)
     - -0.99 / -0.72 ps
   * - ff -40 °C / 125 °C
     - 0.00 / +0.10 ps
     - 287 / 377 mV (I)
     - -0.59 / -0.51 ps

The divider divides from 5 to 7 GHz at every corner and temperature end. The
duty error at the clock pairs misses its 0.8 ps budget at SS and 125 °C, and
most of it comes from the pulse source used in place of the ring. These are
single runs with no mismatch, so they are not the ``phase_spacing`` row.

Feedback divider (``tspc_div``, ``benches/tspc_div/sweep.sh``, 2.5, 3.0 and
3.5 GHz input)

.. list-table::
   :header-rows: 1

   * - Corner
     - Divides by 12, 6 ``fcnt`` edges
     - Input to ``fdiv`` delay
     - ``fdiv`` duty error
   * - tt 25 °C
     - yes
     - 85 ps
     - 8.0 ps
   * - tt -40 °C / 125 °C
     - yes
     - 80 / 91 ps
     - 7.6 / 8.6 ps
   * - ss 125 °C / -40 °C
     - yes
     - 124 / 110 ps
     - 11.6 / 10.2 ps
   * - ff -40 °C / 125 °C
     - yes
     - 60 / 69 ps
     - 5.9 / 6.7 ps

Its input stage loads each side of I/Ib with 0.80 fF at TT, and its first
``fdiv`` edge comes one input cycle after ``rstb`` rises.

Phase detector (``bbpd``, ``benches/bbpd/bbpd_bench.py``)

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Clock to ``early``, rise / fall
     - Kick on ``div``
   * - tt 25 °C
     - +0.15 ps
     - 48 / 56 ps
     - 0.07 mV
   * - tt -40 °C / 125 °C
     - +0.33 / -0.19 ps
     - 45 / 53, 52 / 60 ps
     - 0.08 / 0.07 mV
   * - ss 125 °C / -40 °C
     - -0.67 / +0.12 ps
     - 70 / 81, 61 / 71 ps
     - 0.04 / 0.04 mV
   * - ff -40 °C / 125 °C
     - +0.44 / +0.07 ps
     - 34 / 41, 40 / 47 ps
     - 0.13 / 0.11 mV

Every decision settles within 113 ps at 0.02 ps from the threshold. The
threshold is a static phase offset to the loop.

Block power at TT from the same benches: DCO 3.10 mW, CML divider 0.33 mW,
four lane buffers 0.80 mW, bias 0.11 mW, converter 0.08 mW, feedback divider
0.013 mW and detector 0.001 mW, 4.4 mW in all. This is a sum of block benches,
not the ``power`` row, whose bench is not written yet.

Specification rows
------------------

Each row's state on this revision, from the runs named in the sections
above. A row that is not met stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - ``lock_typical``
     - met at tt (two-run form: behavioural settling run and ten cycles on
       transistors, ``lock`` bench in the CI run of commit 458d444)
   * - ``lock_every_corner``
     - met at tt, ss and ff (two-run form, as above), with 39 to 40
       cycles of hold to spare; also met with the whole settling on
       transistors in the CI run of commit f594bcb
   * - ``lock_time``, ``temperature_ramp``, ``reference_spur``
     - met at tt, ss and ff, wire scales 1 and 2 (model)
   * - ``tracking_bandwidth``
     - met at tt and ff, missed at ss at both wire scales (model)
   * - ``jitter_peaking``
     - met at tt and ff, and at ss at wire scale 2; missed at ss at wire
       scale 1 (model)
   * - ``fine_monotonic`` (the project's row of design review C1)
     - met at tt, ss and ff, wire scales 1 and 2 (transistor sweeps in the
       ``model`` bench)
   * - ``logic_bench``, ``logic_cases``, ``logic_reset``
     - met (Icarus, with the model's analog side)
   * - ``random_jitter``
     - not built: the estimate from the ring's impulse sensitivity is not
       written
   * - ``model_settling``, ``model_peak_error``
     - met at tt, ss and ff (model against the settling run of the two-run
       form, ``lock`` bench in the CI run of commit 458d444; against the
       whole transistor settling of commit f594bcb, 4%, 0% and 0% and
       0.00%, 0.21% and 0.09%)
   * - ``dco_low_end``, ``dco_high_end``, ``band_overlap``,
       ``phase_spacing``, ``swing_match``, ``power``
     - not built: their benches are not written
   * - ``flow_violations``, ``flow_slack_slow``, ``flow_slack_fast``
     - not built: the logic has no OpenROAD flow yet

Random jitter and phase noise, when they are given, will be estimates from
device noise and simulated sensitivities, because ngspice has no periodic
noise analysis.
