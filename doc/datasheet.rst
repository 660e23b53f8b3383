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
     - divider trim capacitor, default 8 (nothing switched in)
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
counts the fine gain, presets the fine code, pulls the phase in through the
acquisition gears, measures the step to the neighbouring band by acquiring
there and returning, tracks, and declares lock. The frequency counter runs on
``fcnt`` and reaches the reference domain in Gray code. After lock the loop
follows temperature by moving the band when the integrator leaves the middle
half of the fine range, in the narrow gears with the measured step, and it
learns the band step again from each move. A gain
servo sets the tracking gain from the detector's decisions while the loop
tracks.

Verilator lints the logic clean, and Yosys (``read_slang``) maps it to
6378 ASAP7 cells with 596 flip-flops, no latch, and 712 µm² of cell area
(``tests/test_logic_rtl.py``, before placement; the flow's own synthesis,
with its buffering and repair, gives 8426 cells). The logic bench closes the
loop around the model at parameters measured at each corner
(``tests/cases/params_*.json``, written by ``make case-params`` from the
``model`` bench of the clean-clone CI run of commit cf55e2d, each file naming
its run), and passes 25 of 25 cases: lock at tt, ss and ff, lock and
tracking on each corner's full noise (detector, dividers, clock path and
oscillator), a fine gain halved and doubled, 6 GHz below, at and above a
band boundary, the temperature drift, loss of lock and relock after a
half-period phase step, eight start phases, the register block, calibration
failure with the oscillator out of range low and high, with no fine gain,
and with the nearest band 100 MHz off and too short a fine range to reach
6 GHz, the gear schedule at its default and written lengths, the gain servo
with every noise input halved and doubled, the servo held at its lower
bound, and the servo's settling from the counted β against the row's 20 µs.
The reset bench leaves 0 outputs unknown after reset (``logic`` and
``reset`` benches of the clean-clone CI run of commit b4657f1).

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
     - I-to-Q trim of ``cml_div``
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
     - after 16 cycles
   * - SEARCH
     - 2
     - binary search of the band over 7 trials of a 32-cycle count (target
       192 edges), then the nearer of the last two bands
     - to GAIN, or to FAIL when the count is more than 6 from 192
   * - GAIN
     - 3
     - counts 160 cycles at fine 0 and fine 511, divides 16 GAIN_TARGET by
       the spread for the tracking β, presets the fine code for 960 edges
       and guesses the band step from the spread and the band, one quotient
       bit a cycle, and loads BAND_STEP with the guess on leaving
     - to ACQUIRE, or to FAIL on a spread below 4 counts
   * - ACQUIRE
     - 4
     - restarts the feedback divider from a reference edge, pulls the phase
       in with the integrator held and runs gear 0 for ACQ cycles, then
       probes the neighbouring band (gears 0, 1 and 2 for 16 cycles each)
       from the code that the guessed BAND_STEP predicts, and returns with
       a second pull-in, gear 1 for 16 cycles and gear 2 for ACQ cycles,
       writing BAND_STEP from the two settled codes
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

A drift move must not disturb the lanes while ``lock`` is high, so the band
step is measured before lock rather than taken from the register's default.
After gear 0 the loop is loaded into the neighbouring band (band - 1 when
the integrator sits at or above code 256, else band + 1) at the code the
register's step predicts, and acquires there through gears 0, 1 and 2.
GAIN loads that step with a guess from the spread and the band (BAND_STEP in
the register table), because the ring's period at lock is close to linear in
the band with a fixed load of about 24 band units, so a band step moves the
frequency by about f / (band + 24), while the spread gives the fine code's
step. On the tuning tables of the present blocks (``model`` bench of the
clean-clone CI run of commit 749eef1) the guess comes within 2% of the step
to the band above at tt, ss and ff (115, 157 and 75 codes against 117, 154
and 75), where the reset value of 125 would start the probe up to 50 codes
off, and 65 with the fine gain doubled. On the logic bench's parameter
files, written before the bias and converter were re-sized, it is 133, 201
and 82 codes against unit steps of 120 to 123, 156 to 161 and 78. A
neighbour across a carry into the binary cells (band code ending in 111 going
up, or 000 going down) is taken only when the other side has no room for the
step, because the moves load a unit step. It then
returns to the code held before the probe, pulls the phase in again with the
integrator held, and settles in gears 1 and 2. BAND_STEP is written with the
distance between the two settled codes. The probe and the return add 16
cycles to acquisition against the earlier schedule of gears 0, 1 and 2, and
the start wait was cut from 32 to 16 cycles to pay for them (the ring
settles within 0.1 MHz 12 ns after its enable, design failures).

In TRACK and LOCKED the integrator leaving codes 128 to 383 for 16 cycles
moves the band by one, loads the integrator with its code shifted by
BAND_STEP, and runs gear 2 for DRIFT cycles before the tracking gear.
Six equal decisions in a row during that span widen the move to gear 1
until the next reversal, because a step several codes off would otherwise
run the phase away at a few ps a cycle. Each move between two thermometer
codes writes BAND_STEP again with the integrator's settled change, twice DRIFT
cycles after it. A move across a carry writes it only when the change lies
within an eighth of the step held, so that a carry much larger than a unit
never teaches the moves after it. The band bank's binary cells are sized so
that a carry steps as one unit, within 2% at tt, ss and ff in stepped sweeps
of the bands on transistors, so every move of the temperature ramp relearns
the step as the step in codes drifts with temperature (about 2.5% a move at
ss). The largest phase error while ``lock`` is high in the -40 to 125 °C ramp
is 8.5 to 12.8 ps over the corners and wire scales (model, clean-clone CI
run of commit 749eef1; 7.7 to 24.6 ps in that of commit 94603ef, before the
servo's settled gear took a 64th of β a 4,096-decision window), over the
10 ps lock window: with its step right to 2 to 3%, a move in gear 2 still
peaks at 8 to 14 ps at ss (design failures, Drift moves disturbed the lanes
while lock was high).

The gears share one proportional path (β, 8 fractional bits of a fine code)
and one integrator (α, 14 fractional bits). The counted β is
16 GAIN_TARGET / spread, rounded half up, where the spread is the count
difference between fine 511 and fine 0 over 160 cycles, so the tracking gear
starts with the same oscillator step in hertz at every corner. The count is
good to ±2 of a spread of 51 to 63 counts (3.9% at worst) and the rounding
to half of a 1/256 step (0.9% at worst at the counted β of 58 to 72 of the
CI run), so the counted gain is within 4.8% at every corner. Gear k of acquisition uses β
shifted up by 8 - 2k bits, saturated at 32767, and α = β / 16 in fine codes.
The tracking α is β / 2^ALPHA_SHIFT, 1/64 of β by default. In the tracking
gear, 16 equal decisions in a row multiply α by 4 until the run breaks, so
that the integrator can follow the temperature ramp.

The gain servo runs in TRACK and LOCKED, between band moves. The filter adds
a pseudo-random dither δ = ±β/2 (a 16-bit LFSR) to the proportional path and
compares each decision d = ±1 with the dither of two edges before, the loop's
delay from code to decision. The detector's gain is √(2/π)/σ for an rms time
error σ, so the correlation measures the proportional loop gain normalised to
the noise that the detector sees:

.. math::

   \rho = E[d_k \, \delta_{k-2}] = \frac{1}{2} \sqrt{\frac{2}{\pi}} \frac{\beta \, t_c}{\sigma}

with t_c the time step of one fine code over one reference cycle. The
servo holds ρ at SERVO_TARGET / 1024 (72 by default), so it holds
β t_c / σ at 0.176, a fixed loop gain per cycle, whatever σ is. β is bounded
to a quarter and eight times the counted β and frozen during a band move.

A gain count sets β from the oscillator's gain alone, at 0.5 to 0.9 of the
servo's end value at the sign-off corners and 0.3 to 1.2 with every noise
input halved and doubled (model, on the block parameters of the clean-clone
CI run of commit 94603ef). So that the loop reaches its bandwidth soon after ``lock``,
the servo starts every gain count in gear 0 and runs through six fast gears,
one window each, before it settles in gear 6:

.. list-table:: Servo gears
   :header-rows: 1

   * - Gear
     - Window, decisions
     - Dither
     - Step of β
   * - 0, 1
     - 512
     - ±2β
     - β/8, β/4 or β/2
   * - 2
     - 512
     - ±2β
     - β/16, β/8 or β/4
   * - 3
     - 1024
     - ±2β
     - β/16, β/8 or β/4
   * - 4
     - 1024
     - ±2β
     - β/32, β/16 or β/8
   * - 5
     - 2048
     - ±2β
     - β/64, β/32 or β/16
   * - 6
     - 4096
     - ±β/2
     - β/64

In a fast gear the dither is four times the settled one, which gives the
window sixteen times the information, and the step follows the size of the
error e = ρ_T - ρ against the larger of ρ and the target ρ_T: the largest step
of the gear from \|e\| ≥ 6/16, the middle one from 3/16 and the smallest from
1/16, with none below. Four times the dither raises the correlation about
2.9 times at the settled gain rather than four, so the fast gears' target is
46/16 of the register's at their window length. The settled gear asks for
β/64 up or down at every window. A window is judged on the edge after its
last decision, and the gear moves on with the request.

The settling time is the time from ``lock`` until β stays within 15% of its
end value, the mean over the last 32,768 cycles of a run of 131,072 cycles
past ``lock`` on the logic's twin (``servo_settle_us``, a project row of
20 µs at every corner and both wire scales). The information in the
correlation sets its floor: from n decisions at dither ±2β the target's
relative error is about 1 / (ρ_T √n), 7% after 5,000 decisions (20 µs), so a
run can still be 15% off at 20 µs once in some tens of seeds.

.. list-table:: Servo from lock, wire scale 1 / 2 (model on the logic's twin, clean-clone CI run of commit 749eef1)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - counted β, 1/256 of a code
     - 67 / 65
     - 56 / 58
     - 74 / 74
   * - end value of β
     - 98.4 / 100.5
     - 104.8 / 110.9
     - 81.2 / 78.9
   * - ``servo_settle_us`` (at most 20)
     - 3.6 / 1.5
     - 3.6 / 3.6
     - 0.0 / 0.0

Over seeds 1 to 4 from reset at every corner and both wire scales the
settling was at most 9.7 µs (model twin, run by hand on the block parameters
of the clean-clone CI run of commit 94603ef, which this revision keeps). The
logic-bench case ``servo_settle`` runs the RTL from lock at tt and settles in
3.6 µs.

A GAIN_TARGET below a quarter of its default counts a β too small to hold lock
while the servo starts, and every loss of lock counts it again (model twin at
tt, seed 103: 6 losses at a quarter, 50 at an eighth in 73,000 cycles, with
the servo of 1/32 a 1,024-decision window that preceded the gears).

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
     - cycles of acquisition gear 0 and of the return's gear 2, and of the
       gear 2 span of a drift move
   * - 4
     - TRACK_GEAR
     - [3:0] ALPHA_SHIFT
     - 6
     - tracking α = β / 2^ALPHA_SHIFT, in fine codes
   * - 5
     - GAIN_TARGET
     - [11:0]
     - 230
     - counted β times the spread over 16, in 1/256 of a fine code
   * - 6
     - BAND_STEP
     - [9:0]
     - 125
     - fine codes a band move shifts the integrator by; loaded on leaving
       GAIN with the guess round(424000 / (spread × (band + 24))), clamped
       to 1 to 1023, then written with the step measured by the band probe
       before lock, and after each drift move with the step learned from it
   * - 7
     - TRIM
     - [3:0]
     - 8
     - I-to-Q trim of ``cml_div``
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
   * - 12
     - SERVO
     - [7:0] TARGET, [8] FREEZE
     - 72, 0
     - gain servo's correlation target per 1024 decisions at the settled
       dither; FREEZE holds β and stops the dither
   * - 13
     - BETA
     - [14:0]
     - 1
     - tracking β in use, 1/256 of a fine code, read only

Loop model
----------

The model (``model/``) steps the loop edge by edge: the oscillator's period
from the tuning table at the code and temperature, the feedback divider and
its restart delay, the detector's offset and decision spread, and the logic
through a bit-exact twin of the RTL. The ``model`` bench measures the blocks
on transistors at its corner and wire scale (the DCO at fine 256 in
stepped-code transients through the 11 grid bands and the bands around
6 GHz at -40 °C, the corner's temperature and 125 °C, and across every
32-code and low-bit fine boundary at both temperature ends at two periods a
code, its crossings read on a cubic, then the detector, the divider's
restart and the code path's delay), writes them to a
parameter file and runs the model on them. Lock time is the worst of 200
runs from reset with fixed seeds and random start phases. The gain servo is
first let settle for 65,536 cycles from the counted β (seed 1), and every
later run starts from its β with the servo and dither running. The jitter
transfer's bandwidth is taken in the tracking gear with 0.2 ps rms of white
jitter added to the reference, over 8 fixed seeds of 2^18 cycles each, from
the cross and auto spectra summed over the seeds and over 9 neighbouring bins
of 244 kHz, with the standard deviation of the seeds' own bandwidths printed
beside it. That sum spans 2.2 MHz, as wide as the peak, so the peaking comes
from reference tones instead: a 0.3 ps phase modulation at each of 0.5 to
2.5 MHz in steps of 0.25 MHz, over 32 fixed seeds of 8,000 cycles to settle
and 80,000 measured, the tone's phase spread over the seeds. Each seed's
divider phase with the tone, minus that of the same seed without it, is read
at the tone's frequency against the tone, so that the loop's own noise and
dither drop out, and the complex gains are averaged over the seeds. The
peaking is the largest of them in dB, printed with its frequency and
standard error; a largest gain at either end of the grid fails. The
temperature ramp runs from -40 to 125 °C in 1 ms.

The model's noise is an estimate from device noise and simulated
sensitivities (see Random jitter and phase noise): the DCO's white period
jitter and flicker corner from the ring's impulse sensitivity and
``.noise``, the edge jitter of the detector, divider, converter, CML divider
and lane buffer from ``.noise`` at their switching points, and a -150 dBc/Hz
floor on the reference.

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/model.rst

The peaking at ss and wire scale 1, 0.99 dB with a standard error of
0.04 dB, leaves less than its own error to the 1 dB limit. Three changes of
the tracking gear's damping, α = β/128 with and without a stronger
multiplication of α in runs of equal decisions, brought it to 0.46 to
0.73 dB but raised the ramp's phase error or the servo's settling past what
holds now, and were left out (design failures, Jitter peaking flattened by
the transfer's smoothing).

β is in 1/256 of a fine code. The reference spur holds only the pattern of
the fine code at the reference rate, which the DCO turns into a frequency
modulation: the model has no other coupling at that rate, such as the
detector's kick-back into the divider or a supply shared with the logic, so
the figure is a floor and not a prediction of the silicon's spur. The CPU
times are those of the CI run, with every ngspice run on a core of its own.
The block CPU was 840 s at tt in the clean-clone CI run of commit cb9ec88,
with the band grid in 42 single-code runs and the fine curves at four
periods a code, 494 s in that of commit 2b8e798, and 485 s with the
junctions.

The servo settles β at 1.3 to 1.5 times the counted β at tt, 2.0 to 2.2
times at ss and 1.0 times at ff, because the detector's gain falls with the reference, divider,
detector and loop noise that it sees, which the gain count does not measure
(β moves within 13% of its end value over the last quarter of the settling
run). With the counted β alone, the bandwidth was
2.0 to 4.8 MHz and the peaking up to 4.0 dB (clean-clone CI run of commit
77877ab, one seed). The fine step and DNL come from the bench's fine curve at
both temperature ends, and the figure given is the worse end.

The seeds' own bandwidths spread by 0.6 to 1.4 MHz (one standard deviation);
the summed spectra average this out, and
the pooled bandwidth rises steadily with a fixed β (model runs by hand at tt,
ss and ff on the parameters of the clean-clone CI run of commit 77877ab: 4.1,
7.4, 10.7 and 21.2 MHz at β of 64, 96, 128 and 192 at tt). The one-seed
figure of earlier revisions, with a tenth of the records, was not monotonic
in β (see the design failures).

.. list-table:: Model with every noise input halved and doubled, wire scale 1 / 2 (``benches/model/noise_scale.py``, run by hand on the block parameters of the clean-clone CI run of commit 1c50e69 at tt, ss and ff)
   :header-rows: 1

   * - Figure
     - tt, noise × 0.5
     - tt, noise × 2
     - ss, noise × 0.5
     - ss, noise × 2
     - ff, noise × 0.5
     - ff, noise × 2
   * - tracking bandwidth, MHz
     - 7.88 / 7.66
     - 7.82 / 7.83
     - 7.55 / 7.97
     - 7.52 / 7.13
     - 7.31 / 7.16
     - 7.80 / 7.79
   * - jitter peaking from tones, dB
     - 0.87 / 0.85
     - 0.98 / 0.92
     - 0.88 / 0.77
     - 1.14 / 1.04
     - 0.88 / 0.88
     - 0.88 / 0.87
   * - standard error of the peaking, dB
     - 0.02 / 0.02
     - 0.06 / 0.06
     - 0.03 / 0.03
     - 0.08 / 0.08
     - 0.02 / 0.02
     - 0.04 / 0.04
   * - servo's β
     - 49 / 52
     - 179 / 191
     - 61 / 74
     - 195 / 211
     - 40 / 42
     - 149 / 153
   * - servo's end value of β
     - 52.4 / 50.3
     - 190.2 / 178.0
     - 69.0 / 64.0
     - 228.2 / 227.7
     - 41.2 / 39.3
     - 155.5 / 152.5
   * - servo settling from ``lock``, µs
     - 1.5 / 5.6
     - 5.6 / 54.8
     - 3.6 / 22.0
     - 169.5 / 153.1
     - 38.4 / 5.6
     - 22.0 / 13.8
   * - random jitter, ps
     - 0.36 / 0.36
     - 1.40 / 1.41
     - 0.54 / 0.52
     - 2.20 / 2.14
     - 0.27 / 0.27
     - 1.01 / 1.01

The bandwidth (7.13 to 7.97 MHz), read after the servo has settled, stays
within the specification in all twelve runs. The peaking, read from the
tones as in the bench, stays under 1 dB in ten: with the noise doubled at ss
it is 1.14 / 1.04 dB (standard error 0.08 dB); its cause was not traced.
The specification's row is judged at the blocks' own noise. The servo's settling from ``lock`` is not within
20 µs in six of the twelve runs: it takes 22 to 170 µs (design failures,
Gain servo wandered with the noise halved or doubled). On the parameters of
the clean-clone CI run of commit aea74ac six of these twelve runs were over
20 µs as well, and on those of commit 94603ef two.

Closed loop
-----------

The whole settling on transistors takes 41 to 54 minutes of CPU a corner
(see The whole settling on transistors, below), over the specification's
30 minutes, so CI runs the specification's two-run form in its place:

- the settling run: the whole deck with the behavioural oscillator and
  dividers of ``benches/behavioural/pll_top_behavioural.sp`` fitted at the
  corner, the detector (``bbpd``) on transistors behind kit buffers, and
  the loop filter's RTL in d_cosim. The oscillator's period is piecewise
  linear in the fine code through the bench's fine law at the lock band, the
  same law as the model's; its phase is 6 GHz times the time plus a
  deviation that a capacitor integrates, and the dividers are exact
  fractions of that phase (÷24 for ``fdiv``, ÷4 for ``fcnt``).
- the check: every block on transistors, from the same start for ten
  reference cycles.

Both runs use the tracking gear at the β and α that the logic derives at the
corner. The bench measures fine codes 0, 128, 384 and 511 at the lock band on
the oscillator loaded by ``c2d``, and the model's gain count on that law gives
β and α exactly as the GAIN state would, with the gain servo held (register
SERVO bit 8), which also stops the dither. The point runs read the ring a few
ns after its start, while its off band plates still settle (design failures,
Point runs read the ring before its plates settle), so one more point at the
lock code is read from 8 ns on, and the fine law is shifted by the
difference; it then lands within 0.03 MHz of the whole deck.

The start is a frequency step from zero phase error, so that the peak and
the settling are the loop's own response. The model tries starts of 4 to 8
proportional steps (β/256 codes at the local step) above and below 6 GHz,
and takes the shortest run whose peak is at least 1.2 times the 10 ps window,
whose settling does not jump for a start a quarter step either side, and
whose check code moves against the step for every detector offset within
±2 ps. One held run of the whole deck at that start's whole code places the
reference edge on the divider edge and gives the deck's own frequency
there, which enters the law; a second held run follows only when no
accepted start is reachable from the first code. The logic starts its
integrator at the whole code plus a fraction in 1/1024 of a code. The
settling run lasts the model's settling time plus a quarter, then the 64
cycles of the verdict and 32 more.

The settling run counts as locked when the phase error stays within ±10 ps
for at least 64 cycles to the end of the run, with decisions of both signs
there, ``fcnt`` gives 6 edges in every reference cycle, and the mean fine
code in the hold has moved from the start by the start step within 1 code.
The peak error leaves out cycle 0. The check passes when ``fcnt`` gives 6
edges in every cycle, every phase error lies within 1 ps plus a quarter of
the settling run's largest error over those cycles of the settling run's own
error at that cycle, every decision taken where the error is 3 ps or more
(the detector's offset bound plus 1 ps) has the error's sign, and the fine
code moves against the frequency step over the check's second half.
``lock.locked`` is 1 only when both pass. The settling figures, the hold and
the model comparison come from the settling run, and the model is compared
with the check cycle by cycle as well (rms of the difference of their phase
errors). The time step is capped at 100 points a 6 GHz cycle in the check;
the behavioural decks first run at 50 points a cycle, and a run that stalls
reruns at the transistor decks' caps.

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/lock.rst

The ten transistor cycles from zero phase error reach only 3 to 4 ps of
error at the product's gain, so the check judges two to four decisions and
the code moves by up to 0.4 of a code. These are thin but carry the
sign of the loop's correction. Over those cycles the transistors stay within
0.31 to 1.07 ps of the settling run, against about 2 ps of tolerance, and the
model within 0.04 to 0.71 ps rms. The decisions change sign in the check's
ten cycles only at ss and ff (0.11, the model's rate 0.11 and 0.00), since
the error grows from the start in one direction. No run has device noise. At ff
the first settling run stopped on a time step too small 24 ns in, and the
bench ran its runs again with the step cap 3% lower (``lock.retries`` = 1).
The tt settling run's phase error and fine code, the model from the same
start and the transistor check's cycles are in ``doc/plots/lock_tt.png``,
drawn by ``benches/lock/plot.py`` from the ``cycles.csv`` of the
clean-clone CI run of commit aea74ac.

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
   * - lock code and fine step from the dco points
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


Oscillator range and bands
--------------------------

The ``dco`` bench (``benches/dco/dco_bench.py``) runs the ``dco`` block on
transistors, loaded by ``c2d``, at the corner's process, supply and passive
spread, at -40 and 125 °C and at wire scale 1 and 2. Two short transients
fix the range ends (band 0 at fine 511 and band 127 at fine 0) on at least
40 points a cycle, and ``fmin_ghz`` and ``fmax_ghz`` are the extremes of these
and of the window's codes, within 0.2%. A stepped-code transient then
surveys both fine ends of every band near 5.0 to 7.0 GHz on one common step
of 40 points a 6 GHz cycle, its first code held to 3.5 ns, and only these
codes set the overlap. A band away from the window is shown to stay out of
it through the nesting of the band cells: a code whose cells hold another's
runs slower at the same fine code, so fine 0 of the bands above the window
whose cells no other such band holds, and fine 511 of the bands below it
that hold no other's, bound every band on their side. The bench checks the
nesting against every code it measured, and where a code contradicts it,
judges each band by its own codes and scans the bands that are left. The
overlap of a pair of adjacent band codes is the top of the slower band less
the bottom of the faster one, as a share of the step
between their mid-range frequencies. A pair counts when either band reaches
into 5.0 to 7.0 GHz, and a pair out of order counts as -100%.
``overlap_pct`` holds to about 3% of its value: with one period a code,
single pairs moved by up to 3% between this survey and the one before it
(50 points a cycle) at the same corners. The fine curve, its DNL and the
band step in fine codes come from the ``model`` bench, which measures them
at both temperature ends of every corner and wire scale (see Loop model).

Earlier revisions ran each window sweep on a step of its own, and a pair
whose two bands fell in transients on different steps read up to 11% of a
step off. The overlaps at tt -40 °C, wire scale 2 (152%) and ff -40 °C,
wire scale 1 (367%) in the clean-clone CI run of commit cb9ec88 read 156%
and 381% on the common step, and single transients through those pairs at
200 points a 6 GHz cycle gave 155.7% and 382.6% (runs by hand).

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/dco.rst

``dco_low_end``, ``dco_high_end`` and ``band_overlap`` are met at all twelve
points. The smallest margins are the top of the range at ss and 125 °C
(7.98 GHz at wire scale 2, 14% over the limit) and the bottom at ff and
-40 °C (4.51 GHz, 10% under it). No pair out of order was found. Each job
took 95 to 224 s of CPU in that run. The band bank's binary plates now
carry wire load in proportion to their units and are trimmed 0.8 to 1.0%
under their unit count, so that a carry steps as one unit: in stepped
sweeps by hand at tt and 25 °C, ss and 125 °C at wire scale 2, and ff and
-40 °C, the carries came within 2% of a unit step, against 30 to 70% larger
before. The ring's fixed load went from 48 to 10 fF a node with it, which
moved both range ends out (7.63 to 7.98 GHz at ss, 125 °C and wire scale 2)
and the lock band at tt from 35 to 42, and doubled every overlap, which now
sits well clear of its limit at every point (190% of a step at least).

With the band bank's top capacitor written at half weight (the
``band_weight`` fault), the bench at tt, 125 °C and wire scale 1 finds a
band pair out of order and prints an overlap of -100% (clean-clone CI run
of commit 94603ef).

The bench also gives the DCO's supply pushing for the coming regulator: the
frequency at the code nearest 6 GHz (taken from the band sweep's fine 0 and
511 readings, linear in the fine code) with ``vdd_dco`` at the corner's
supply and 5 mV above and below it, three runs from power-up on the sweep's
step, read over 12 periods from 3 ns, as a centred difference
(``supply_pushing_mhz_per_mv``; ``signoff sim signoff/pll.toml dco`` at each
corner on commit 90a0ca1, transistors). The one-sided slopes agree within
about 1%, and 40 points a cycle reads the slope about 0.6% low by the
bench's own error law, which was not corrected.

The supply pushing at each corner and temperature end is in the ``dco``
bench's table above (``supply_pushing_mhz_per_mv``).

A millivolt on ``vdd_dco`` moves the ring by 12 to 17 fine codes, so the
regulator's noise and its load steps at the reference rate reach the lanes
directly; the model holds no supply coupling (see the reference spur).

Lane phases under mismatch
--------------------------

The ``phases`` bench (``benches/phases/phases_bench.py``) runs ``pll_top``
on transistors with every input driven by a kit inverter: the DCO at the
code nearest 6.0 GHz (found by the bench's own band search and a fine slope
from codes 128 and 384), the trim at its default code 8, the four lane
buffers with their routes and lane inputs, and the feedback divider and
detector behind the I pair with a 250 MHz reference. Each of the fixed seeds
1 to 16 adds a threshold offset ``delvtrand`` to every one of the 489
devices, drawn with σ = 1.1 mV·µm / √(nfin · 70.5 nm · L) for each device
of each instance, so the bench runs a copy of ``cml_buf`` for each lane and
the four lane buffers take independent offsets. The step is 100
points a DCO cycle. Each seed starts every node of the bias block at its own
operating point, settles for 1.3 ns and measures the whole lane cycles in
the next 1.0 ns (at least two). The code comes from a secant search over the
bands at fine 256 at 50 points a cycle, then the slope between fine 128 and
384 on the oscillator deck's own step. At 100 points the step beats with a
clock near 6 GHz, so each figure holds to about ±0.1 ps of spacing, ±0.15
percentage points of swing spread and ±0.05 ps of duty (seed 12 at tt over
12 ns against 200 points, runs by hand).

The spacing error is the largest deviation of adjacent differential lane
crossings (lane 0 to 1, 1 to 2, 2 to 3 and 3 to the next 0) from a quarter
of the measured lane period. The oscillator runs open loop 0.26% slow to
0.4% fast of 6 GHz here, and the locked loop removes that period error while
the delays of the converter, latches and buffers stay. A seed whose lanes
stop or leave the divide-by-2 is a result, and the bench then prints no
spacing or swing figure, so both rows fail at that corner.

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/phases.rst

``phase_spacing`` and ``swing_match`` are met at every corner and both
wire scales. Each lane's swing follows its own tail current, and with the
four-high tail stack the worst swing spread is 8.2% at ff (Lane buffer
below). At the crossing of the slow corner with -40 °C and 0.665 V the
bench gives a swing spread of 8.7 / 8.8% and a spacing error of 2.78 /
2.90 ps at wire scale 1 / 2 (16 seeds, run by hand at commit d02b3dd).
The lane-to-lane σ of the swings in these runs is 1.7, 1.0 and 2.2% at tt,
ss and ff and 2.3% at the crossing, about 1.2 times the σ of the tail
currents alone in a DC Monte Carlo of the bias block and four buffers over
200 seeds (run by hand). In that Monte Carlo the worst tail spread of a set
of 16 seeds reaches 9.1% at ff and 9.4% at the crossing, so another set of
16 seeds can take the swing spread past the 10% limit there. The
junctions added 0.3 to 0.6 ps to the worst spacing (1.92 / 2.01, 2.40 /
2.40 and 1.66 / 1.76 ps at tt, ss and ff in the run of commit 2b8e798),
since they slow the edges of the converter, the divider latches and the
lane buffers, which turns the same threshold offsets into more time. The converter's duty error at the worst seed is
about 1.0 ps, still over the 0.8 ps line of the spacing budget. On the first
cut the worst seed gave 5.08 / 5.19 ps at ss, and two seeds stopped the
dividers at tt and ff through the bias core; the bias core, the converter
and the balance of latch A against latch B at the default trim were then
re-sized (Design failures, Bias core starved by mismatch, and Lane spacing
over the 3 ps limit). Without mismatch the spacing error is 0.005 ps at tt
(first cut's converter) and 0.54 ps at ss (re-sized converter), from runs of
the bench's deck by hand with σ set to 0.

Logic implementation
--------------------

The ``flow`` bench (``benches/flow/flow_bench.py``) takes the logic through
OpenROAD-flow-scripts on the asap7 platform, from the RTL (slang front end)
through routing and extraction (``flow/config.mk``). Synthesis maps at the
slow corner (``CORNER = WC``), and the flow repairs at the slow and the fast
corner (the platform's WC and BC NLDM lists). The constraints
(``flow/constraint.sdc``) are in ps and fF:

.. list-table:: Clocks and crossings
   :header-rows: 1

   * - Clock or path
     - Constraint
   * - ``ref_clk``
     - 4000 ps (250 MHz), derate 0.95 early and 1.05 late
   * - ``fcnt``
     - 666.7 ps (1.5 GHz), derate 0.95 early and 1.05 late
   * - Gray count and counter reset between the domains
     - ``set_max_delay 666.7 -ignore_clock_latency`` each way, hold not
       timed across the crossing
   * - Inputs and outputs
     - delays against ``ref_clk``

Synthesis keeps the adders out of the kit's full-adder cells and maps for
1500 ps, because the loop filter has a half-cycle path from the falling
edge of ``ref_clk`` that the ripple chains of the full-adder cells missed by
340 to 400 ps at the slow corner. After synthesis the bench times the
netlist in OpenSTA with ideal clocks and no wires, and stops the flow where
the worst setup slack of the ``ref_clk`` or ``fcnt`` paths lies below a
quarter of the ``fcnt`` period (-167 ps), printing that stage's slacks and no
violation count. The design itself had +109 ps (``fcnt``) and +160 ps
(``ref_clk``) there at the slow corner, and lost 29 to 109 ps to the later
stages. Since the servo's fast gears the loop filter works out its step for
either decision and lets the decision captured on the falling edge pick one,
which keeps that path at +109 ps after synthesis for 1,700 more cells
(7,935 mapped cells, 975 µm², against 6,200 and 786 µm² before).

.. list-table:: Routed logic (clean-clone CI run of commit aea74ac)
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - ``drc_violations``
     - 0
     - 0
   * - ``slow_slack_ns`` (worst of setup and hold)
     - at least 0
     - 0.0641
   * - ``fast_slack_ns``
     - at least 0
     - 0.0183

The flow took 2,971 s of CPU on two threads and 1,667 s of wall in that run,
on a machine at about half the speed of the one of commit 749eef1, where it
took 2,021 s and 1,154 s with the cells placed at a density of 0.65 against
0.40 now (1,767 s and 990 s in that of commit 94603ef, before the servo's
gears)
(2,025 s by hand on commit fe78a0a, detailed routing 1,533 s of it; the
setup and hold split there was 50.8 and 43.5 ps at the slow corner and 387
and 18.3 ps at the fast one).
With the clock periods written in ns (the ``sdc_units`` fault) the flow
stops after synthesis at -2.07 ns (slow) and -1.23 ns (fast) by hand, and
-2.80 ns in the clean-clone CI run of commit b4657f1, where
``flow_slack_slow`` caught the fault (Planted faults). ``doc/plots/logic_layout.png`` is drawn from the
routed GDS by ``benches/flow/plot_layout.py``.

Power
-----

The ``power`` bench (``benches/power/power_bench.py``) runs the loaded loop
on transistors at the code nearest 6 GHz, wired as ``pll_top`` but with
every block instance on its own supply source, and averages each supply over
three divider cycles after 10 ns (the detector over three reference cycles).
The codes are held by kit inverters, so the loop is open. The logic's power
is OpenSTA's on the routed netlist of the ``flow`` bench with its extracted
parasitics, at 250 MHz on the reference clock and 1.5 GHz on ``fcnt``, with
the activity of 256 locked reference cycles dumped from an Icarus run of
that netlist (``tb/power``), which must lock at the same cycle as the RTL.
The routed logic took 0.516 mW against 0.327 mW estimated before on the
Yosys netlist with pin capacitance only; the clock tree is 30% of it
(``signoff sim signoff/pll.toml power --corner tt`` on commit d2e370d; 0.522 mW
in the clean-clone CI run of commit 94603ef, and 0.590 mW with the servo's
gears in that of commit 749eef1, 0.609 mW with the band-step guess and
the placement at a density of 0.40 in that of commit aea74ac).

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/power.rst

The ``power`` row is met with 14.6 mW to spare. The bias block takes 0.42 mW
against its 0.3 mW line of the architecture's budget: its core runs at four
times the first cut's current on stacked devices, so that threshold
mismatch no longer starves it (Design failures, Bias core starved by
mismatch); the other lines leave 11 mW of the budget unused. The logic's
line comes from OpenSTA on the routed netlist with its extracted parasitics
(0.329 mW estimated before on the Yosys netlist with pin capacitance only).
The job that ran first built the routed logic for both (2,225 s of CPU,
2,021 s of it the flow), and the other took 206 s.

Random jitter and phase noise
-----------------------------

Random jitter and phase noise are estimates from device noise and simulated
sensitivities, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The ``model`` bench makes them at its
corner and wire scale (``benches/noise/``):

* The ring's impulse sensitivity function comes from transients of the
  ``dco`` at the lock code, loaded by ``c2d``, with 20 kicks of 2 fC on each
  ring node against the same run without kicks. Γ is normalised by
  q_max = P / (3 f VDD²) · V_swing. A run with 4 fC kicks gives 0.97 to
  1.01 times the phase shift of the 2 fC kicks.
* At each kick instant a copy of the ring is held at its transient node
  voltages, and ``.noise`` (default solver) gives the white and flicker
  current into each ring node, fitted as F/f + W. The kit's cards set no
  noise parameters, so flicker comes from BSIM-CMG's defaults.
* The phase noise follows Hajimiri and Lee: the 1/f² part is the sum over
  the nodes of mean(Γ²W) / (2(2πf)²), and the 1/f³ part comes from flicker
  through each node's mean of Γ√F. From it the model takes the DCO's white
  period jitter and its flicker corner.
* The detector, the feedback divider, the converter with the CML divider,
  and the lane buffer give an edge jitter each from ``.noise`` at their
  switching points, σ² = S·t_w / (2I²) for each node on the path from input
  edge to output edge, with t_w the transition time and I the current that
  charges the node. The reference is a -150 dBc/Hz floor.

The reference, detector, dividers, converter and CML divider act inside the
loop. The lane buffer, and the converter and CML divider again as an
independent draw, act on the lane edges only. ``model.jitter_ps`` is the rms
jitter of the 3 GHz lane clock integrated from 10 kHz to 100 MHz, from a
periodogram of a 40,000-cycle locked run of the tracking gear with fixed
seeds. Each share is a run with that source alone, so the shares do not add
in quadrature to the total (the bang-bang loop is not linear).

Figures of the clean-clone CI run of commit b4657f1, generated by ``benches/report/spec_table.py`` (``make tables``):

.. include:: tables/jitter.rst

``random_jitter`` is met at ss with 2.95 ps to spare. The added sampling
noise at the detector (detector, divider and clock path, 0.5 to 0.9 ps rms)
lowers the bang-bang gain, and the gain servo raises β to make up for it, so
the tracking bandwidth stays near 7.7 MHz (see the loop model). Against the
run of commit 77877ab, where the bandwidth was about 2 MHz, the total fell
from 1.68 to 0.98 ps at ss (1.06 ps in the run of commit b4657f1).

.. image:: plots/phase_noise_ss.png

The plot is drawn by ``benches/noise/plot.py`` from the spectra that the
``model`` bench wrote at ss and wire scale 1 in the clean-clone CI run of
commit aea74ac (``make plots``).

Crossings
---------

The three sign-off corners leave out cases that the specification's ranges
allow. Each block's shortest bench was run once at four more, on
transistors (schematic) at wire scale 1, with the source and drain junction
areas and perimeters that every device carries since commit 9265fa5
(``make crossings RUN=build/run``, ``benches/crossings/``, commit 9265fa5).
The oscillator sweep rows come from ``benches/crossings/crossings.py --block
dco`` at commit 0218863, because in the first run the sweep script did not
find its header from a relative run folder. The blocks are the same at both
commits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_scale, cap_scale
   * - ss_cold
     - ss
     - 0.665 V
     - -40 °C
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665 V
     - 125 °C
     - 0.8
   * - ss_fast_rc
     - ss
     - 0.665 V
     - 125 °C
     - 0.8
   * - ff_slow_rc
     - ff
     - 0.735 V
     - -40 °C
     - 1.2

.. list-table:: Block benches at the crossings (ss_cold / ff_hot_low / ss_fast_rc / ff_slow_rc)
   :header-rows: 1

   * - Block
     - Figures
     - Result
     - CPU per crossing, s
   * - ``bias``
     - 129.9 / 306.7 / 248.6 / 105.2 µA, start-up 3.4 / 1.5 / 1.8 / 2.9 ns
     - passes at all four
     - 15 to 16
   * - ``cml_buf``
     - output swing 228 / 326 / 255 / 201 mV, delay 10.6 / 5.5 / 5.8 /
       10.6 ps, delay shift over ±50 mV of input within 0.11 ps
     - passes at all four
     - 7 to 8
   * - ``c2d`` and ``cml_div``
     - worst I-to-Q spacing error -0.98 / +0.57 / +0.78 / -1.18 ps, duty
       error of ckp/ckn -0.43 / -0.47 / -0.62 / -0.56 ps, skew +0.82 /
       +1.51 / +1.37 / +0.54 ps, I swing 237 / 311 / 243 / 205 mV
     - passes at all four
     - 38 to 43
   * - ``tspc_div``
     - divides by 12 with 6 ``fcnt`` edges at 3 GHz at all four, delay 144 /
       99 / 142 / 89 ps, ``fdiv`` duty error 14.8 / 10.2 / 14.3 / 10.0 ps
     - passes at all four
     - 27 to 31
   * - ``bbpd``
     - threshold -0.82 / -0.47 / -1.41 / -0.06 ps, slowest decision 124 /
       89 / 138 / 76 ps
     - passes at all four
     - 162 to 169
   * - ``dco`` (model bench's point deck)
     - 1.825 to 9.051 / 3.332 to 11.775 / 2.212 to 8.753 / 3.088 to
       13.492 GHz
     - 5.0 to 7.0 GHz inside the range at all four
     - 24 to 44
   * - ``dco`` (``benches/dco/sweep.py``)
     - 1.825 to 9.050 / 3.326 to 11.766 / 2.210 to 8.753 / 3.083 to
       13.472 GHz
     - 5.0 to 7.0 GHz inside the range at all four
     - 17 to 21

No block stops working or misses a row at a crossing, so no fourth or fifth
corner is added. The thinnest margin is the divider's worst spacing error at
ff_slow_rc, -1.18 ps against the 1.2 ps that the duty and latch lines of the
spacing budget allow (-1.11 ps without junctions), while the specification's
row is 3 ps. At ff_slow_rc the bias current falls with the square of
``res_scale`` to 105.2 µA, which gives the smallest I swing (205 mV) and
lane buffer output (201 mV) of all.

Against the run without junction capacitance (commit 594c248, and commit
cb9ec88 for the bias and converter), the bias currents are unchanged and
every delay grows: the lane buffer by 0.5 to 0.6 ps, the feedback divider by
18 to 37 ps and the detector's slowest decision by 18 to 47 ps. The
detector threshold moved by 0.4 to 1.1 ps towards negative values (it
was +0.12 / +0.04 / -0.28 / +0.33 ps), a static phase offset with no target.
The skew of ckp against ckn is largest at ff_hot_low (1.51 ps), and the
differential clock's duty error stays within 0.62 ps. The oscillator's top
frequency fell at the two crossings with ``cap_scale`` 0.8 (from 12.49 to
11.78 GHz at ff_hot_low and from 9.37 to 8.75 GHz at ss_fast_rc) and held
at the two with 1.2. The ring's fixed load, cut from 74 to 48 fF with the
junctions, scales with ``cap_scale`` and the junction capacitance does not,
so at ``cap_scale`` 0.8 the cut takes off less than the junctions add. The
sweep script, which stopped on a time step too small during start-up at
ff_hot_low and ff_slow_rc without junctions, now runs at all four crossings
and at ff and -40 °C (4.253 to 15.05 GHz, ``--ends`` at commit 0218863).

The feedback divider's input margin (design review C4) was run from the
real ``c2d``, ``cml_div``, ``bias`` and lane buffers (``make tspc-chain
RUN=build/run``, commit 9265fa5, 406 s of CPU for five cuts). At ss and
-40 °C the I swing of 237 mV gives 196 mV at the divider's input gates,
0.83 of the swing. With the swing cut by 20% the gate swing is 162 mV, and
the divider still divides with a 70% cut (66 mV at the gate) and stops at
80% (``chain.py --cut 0.6 0.7 0.8``, 238 s). At ff_slow_rc the gate swing is
163 mV, 134 mV with a 20% cut (``chain.py --crossing ff_slow_rc --cut 0
0.2``, 163 s). Without junctions these were 207, 166, 187 and 153 mV. The
margin is not thin, so the input stage is unchanged.

Junctions
---------

The kit's cards (BSIM-CMG through OSDI, ``bulkmod=1``) set no junction
parameter, so a device has source and drain junction capacitance only from
the areas (``asej``, ``adej``) and perimeters (``psej``, ``pdej``) given on
its instance, with the model's default coefficients (5e-4 F/m² and
5e-10 F/m). The fin-edge term's coefficient is zero on these cards, so
nothing follows from ``nfin`` alone. Every device of the blocks and of the
benches' own decks carries both junctions from one geometry, stated at the
top of each subcircuit:

.. list-table::
   :header-rows: 1

   * - Term
     - Value for a device of N fins
   * - width of the diffusion
     - N × 27 nm (the cards' fin pitch)
   * - length of the diffusion
     - 34 nm (the 54 nm gate pitch less the 20 nm gate)
   * - ``asej``, ``adej``
     - N × 27 nm × 34 nm
   * - ``psej``, ``pdej``
     - 2 × (N × 27 nm + 34 nm), all round

Diffusion shared between devices in series is counted on both, which
overstates the internal nodes of stacks. Almost all of the capacitance is
sidewall: a 300-fin ring device has 0.28 fF of area term and 8.1 fF of
perimeter term on each junction at zero bias. The junction bench
(``make junctions``) checks every netlist of the project for the geometry
and runs the drain of an off input device of ``cml_buf`` at tt and 25 °C.
With the blocks as committed the node is 1.675 fF, of which the drain
junction of the off device is 1.133 fF. With the junction terms taken off a
copy, or with the cards' junction coefficients zeroed, it is 0.541 fF.

The crossings and the block benches (Crossings, Blocks) ran at commit
9265fa5, before the band3 to band6 plate drivers of the oscillator were
enlarged (commit 3e814b9, design failures, Ring drifted after start-up with
the junctions). That change moves only the ring's settling after start-up
and after a band move, and those benches were not run again on it. The
sign-off benches above all ran on commit 77877ab, which has it.

Blocks
------

The block figures come from each block's own bench (``benches/BLOCK/``) on
transistors (schematic), with the load of the next stage or a stated copy of
its input devices. Every device carries source and drain junction areas and
perimeters from the one geometry of the junction bench. They are first-cut
figures and are not sign-off figures. Where a figure moved by more than 5%,
the junctions moved it, and its value before them is given in parentheses.
Those values come from the same bench on the same blocks without junctions:
from commit 60ec95d for the oscillator, the bias, the lane buffer and every
figure at tt and 25 °C, and otherwise from the previous edition of this
section (commit cb9ec88 for the converter, 83197eb for the feedback divider
and the phase detector), whose blocks are those of commit 60ec95d.

Oscillator (``dco``, ``benches/dco/sweep.py``, ``make dco CORNER=tt`` at commit
d61e502, transistors)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt -40 °C
     - tt 25 °C
     - tt 125 °C
   * - band 127, fine 0
     - 2.79 GHz
     - 2.59 GHz
     - 2.41 GHz
   * - band and fine code at 6.00 GHz
     - 41, 286
     - 35, 240
     - 30, 288
   * - fine step near 6 GHz, MHz a code
     - 0.61
     - 0.67
     - 0.74
   * - supply power at 6 GHz
     - 3.29 mW
     - 3.11 mW
     - 3.03 mW
   * - duty cycle of ``out`` at vdd/2, at its mean
     - 49.4%, 49.8%
     - 49.4%, 49.9%
     - 49.3%, 50.0%

Before the junctions the ring gave 2.55 GHz at band 127, band 35 and fine
243 at 6.00 GHz, 0.66 MHz a code and 3.09 mW at tt and 25 °C, so the
junctions and the ring's fixed load cut from 74 to 48 fF together move its
tuning by less than 2%. The earlier figures of this table (0.47 MHz a code,
band 36) came from the first cut, before the fine bank's line drivers of
design review C1. The range over every corner, temperature end and wire
scale is in the oscillator section above.

Bias (``bias``, ``benches/bias/run_bias.py``, ``make bias`` at commit 9265fa5, transistors)

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current
     - vbn
     - Start-up from en
   * - tt 25 °C
     - 198.4 µA
     - 0.360 V
     - 2.26 ns
   * - tt -40 °C / 125 °C
     - 158.4 / 252.2 µA
     - 0.338 / 0.390 V
     - 2.31 / 2.20 ns
   * - ss 125 °C / -40 °C
     - 194.0 / 129.9 µA
     - 0.389 / 0.346 V
     - 3.13 / 3.35 ns
   * - ff -40 °C / 125 °C
     - 208.6 / 340.6 µA
     - 0.338 / 0.401 V
     - 1.51 / 1.48 ns

The junctions leave the operating point unchanged and slow the start-up by 2
to 3%. The core runs at four times the current of the first cut on stacked
devices of 36 (core) and 16 (mirror) times the gate area, against threshold
mismatch (Design failures, Bias core starved by mismatch). The ``vbn`` diode
has 16 fins, so every tail keeps its 12.5 µA a fin of diode. The bias block
takes 420 µW at tt (``p_uw`` of the same run). The constant-gm current rises
1.6 times from -40 to 125 °C at TT, and every CML tail follows it.

Lane buffer (``cml_buf``, ``benches/cml_buf/run_cml_buf.py``, ``make cml_buf``
at commit cd1c55b, transistors, 5 fF route and 4 fF lane input a side)

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current
     - Single-ended swing
     - Delay
     - Rise time
   * - tt 25 °C
     - 282 µA
     - 288 mV
     - 7.8 ps
     - 15.8 ps
   * - tt -40 °C / 125 °C
     - 219 / 359 µA
     - 226 / 353 mV
     - 7.8 / 7.8 ps
     - 15.9 / 15.4 ps
   * - ss 125 °C / -40 °C
     - 271 / 180 µA
     - 324 / 222 mV
     - 11.0 / 10.7 ps
     - 21.7 / 22.1 ps
   * - ff -40 °C / 125 °C
     - 287 / 483 µA
     - 238 / 374 mV
     - 5.4 / 5.3 ps
     - 10.7 / 10.3 ps

The tail is a four-high stack of 88-fin devices on ``vbn``, because each
lane's swing is its tail current and a single 24-fin tail spread the four
swings by up to 26% over mismatch (Design failures, Lane swings spread by the
tail's threshold offset). Against that single tail the stack carries 1.2%
less current at tt, 5.5% less at -40 °C and 3.5% more at 125 °C, and the
delay and rise time move by 0.2 ps at most. With the single tail, the
junctions on the output nodes lengthened the rise time by 9 to 12% and the
delay by 4 to 10%, and left the swing within 1% (commit 9265fa5).

Converter and divider (``c2d``, ``cml_div``, ``benches/cml_div/phases_bench.py``,
clocked from a 6 GHz pulse through a kit inverter, loaded by the real
``tspc_div`` and ``cml_buf`` blocks; ``make cml_div CORNER=C`` at commit
9265fa5, which runs each corner's first temperature, transistors)

.. list-table::
   :header-rows: 1

   * - Corner
     - I-to-Q spacing error, trim 8
     - Swing I / Q
     - Duty error of ckp/ckn
   * - tt 25 °C
     - -0.89 ps
     - 296 / 300 mV
     - -0.54 ps
   * - ss 125 °C
     - -1.11 ps
     - 298 / 299 mV (314 / 320 mV before the junctions)
     - -0.65 ps (-0.62 ps)
   * - ff -40 °C
     - -0.78 ps (-0.74 ps)
     - 267 / 271 mV (276 / 286 mV)
     - -0.55 ps

The divider divides at every corner. This table is of the earlier latches
(latch A 5% stronger and slowed back by fixed balance capacitors, set on
``pll_top`` before the junctions, where the ring drove the converter and the
I-to-Q error with no mismatch was 0.005 ps at tt, commit cb9ec88). Driven
from a pulse through a kit inverter, as here, the converter's duty differs
and those latches gave -0.89 ps (-0.85 ps before the junctions). The sized
latches that replaced them are below.
The other temperature ends were run on the first cut (before the re-sizing
of the converter, the bias and the latch balance) and not again. These are
single runs with no mismatch, so they are not the ``phase_spacing`` row.

The divider's balance is carried by its latches. Latch A drives the
feedback divider as well as two lanes (about 11.3 fF on each of i and ib
against 11.0 fF on q and qb, from per-fin capacitances at tt), and its
input and clock pairs are wider (44 against 38 fins) and its hold pair
narrower (28) than latch B's, with 250 against 238 µA at equal swings. No
fixed capacitor balances them. The trim bank sits on both pairs: TRIM bits 0
to 2 switch 0.1, 0.2 and 0.4 fF onto q and qb, and bit 3 low switches 0.7 fF
onto i and ib, so the switched q-minus-i capacitance runs from -0.7 fF at
code 0 through 0 at codes 7 and 8 to +0.7 fF at code 15. Code 8 switches
nothing in, the off branches load both pairs alike, and the steps of the
I-to-Q gap are unequal, since each off branch keeps its switch node's wire
load in series with its capacitor.

.. list-table:: Balance with no mismatch (``make balance``, wire scale 1, transistors, blocks of commit d4e3634)
   :header-rows: 1

   * - Corner
     - Latches equal, no fixed load: systematic / worst of 16 seeds
     - Latches sized: systematic / worst of 16 seeds
   * - tt, 25 °C
     - 0.31 / 2.41 ps
     - 0.06 / 2.07 ps
   * - ss, 125 °C
     - 0.61 / 2.57 ps
     - 0.03 / 2.04 ps
   * - ff, -40 °C
     - 0.12 / 2.17 ps
     - 0.11 / 1.96 ps

The phases bench prints ``systematic_spacing_ps`` beside the 16 seeds (the
project row ``systematic_spacing`` holds it at 0.5 ps). At the temperature
ends the sized latches give 0.02 ps at tt and -40 °C, 0.21 / 0.16 ps at tt
and 125 °C, 0.14 / 0.22 ps at ss and -40 °C and 0.26 / 0.26 ps at ff and
125 °C (wire scale 1 / 2, run by hand), over the 0.2 ps aim at four of the
eight points: most of the spread is the converter's clock duty, which
alone runs from -0.23 ps at ss and 125 °C to +0.29 ps at ff and -40 °C, and
no sizing of the latches tried (17 of them) held every point under 0.22 ps.
The divider's tails at ss read -38 and -48 mV of saturation margin with
this sizing, against -44 and -49 mV before.

Divider headroom (``make headroom``, ``benches/cml_div/headroom.py``: bias,
c2d, ``cml_div`` at trim 8 driven at 6 GHz, the four ``cml_buf`` lanes with
their routes and inputs, and ``tspc_div`` on i, wire scale 1, transistors,
blocks and bench of commit cd1c55b)

.. list-table::
   :header-rows: 1

   * - Point
     - ``vbn``
     - Divider tails Nat / Nbt, Vds - Vdsat
     - Lane tails, worst Vds - Vdsat, stack / top device
   * - tt, 25 °C, 0.70 V
     - 360 mV
     - 29 / 19 mV
     - 29 / -14 mV
   * - ss, 125 °C, 0.665 V
     - 389 mV
     - -38 / -48 mV
     - -39 / -86 mV
   * - ff, -40 °C, 0.735 V
     - 338 mV
     - 121 / 109 mV
     - 108 / 74 mV
   * - ss, -40 °C, 0.665 V, passives +20%
     - 346 mV
     - 49 / 35 mV
     - 41 / 7 mV
   * - ff, 125 °C, 0.665 V, passives -20%
     - 383 mV
     - -34 / -41 mV
     - -37 / -82 mV
   * - ss, 125 °C, 0.665 V, passives -20%
     - 434 mV
     - -77 / -83 mV
     - -50 / -99 mV
   * - ff, -40 °C, 0.735 V, passives +20%
     - 284 mV
     - 230 / 217 mV
     - 196 / 162 mV

Each figure is the least Vds less the device's own vdssat over the worst of
four steady cycles. The minimum falls at the clock crossings, where both
clock devices of the latch conduct and the tail node dips. At ss the divider
tails are short for 7 to 8% of the cycle. The clock devices are switches and
sit in triode whenever they conduct, and the input and hold devices are in
triode at the bottom of the swing while they carry the tail current, as
intended. At the three hot points with 0.665 V the tails' current then
follows the common mode, and the phase spacing and swing rows, which are met
at ss, carry the result. Scaling the bias family by 2 and 3 did not bring
every tail into saturation (design failures). A lane tail is a four-high stack, judged from
the tail node to vss against the vdssat of its bottom device, which has the
stack's whole gate-source voltage. In DC sweeps of the tail node at tt, ss
and the two hot crossings, the stack's current bends within 2 mV of where
that measure puts its knee, as a single device's does. The top device alone
runs at little overdrive and reads 40 to 60 mV less.

Feedback divider (``tspc_div``, ``benches/tspc_div/sweep.sh``, 2.5, 3.0 and
3.5 GHz input, ``make tspc_div`` at commit 9265fa5, transistors)

.. list-table::
   :header-rows: 1

   * - Corner
     - Divides by 12, 6 ``fcnt`` edges
     - Input to ``fdiv`` delay, worst input frequency
     - ``fdiv`` duty error, worst input frequency
   * - tt 25 °C
     - yes
     - 111 ps (85 ps before the junctions)
     - 11.9 ps (8.2 ps)
   * - tt -40 °C / 125 °C
     - yes
     - 104 / 119 ps (80 / 91 ps)
     - 11.2 / 12.7 ps (7.6 / 8.6 ps)
   * - ss 125 °C / -40 °C
     - yes
     - 162 / 145 ps (124 / 110 ps)
     - 17.3 / 15.1 ps (11.6 / 10.2 ps)
   * - ff -40 °C / 125 °C
     - yes
     - 78 / 90 ps (60 / 69 ps)
     - 8.5 / 9.5 ps (5.9 / 6.7 ps)

The junctions lengthen the delay by 30% and the duty error by 42 to 49% at
every corner. The first ``fdiv`` edge still comes one input cycle after
``rstb`` rises. The input stage loads each side of I/Ib with 0.66 fF at tt
and 3.0 GHz (``benches/tspc_div/cin.sh``, at commit 9265fa5), against 0.80
fF before the junctions.

Phase detector (``bbpd``, ``benches/bbpd/bbpd_bench.py``, ``make bbpd
CORNER=C`` for each corner's own temperature and ``--corner C --temp T`` for
the other ends, at commit 9265fa5 for tt 25 °C and ss 125 °C and d61e502 for
the others, transistors)

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Clock to ``early``, rise / fall
     - Kick on ``div``
   * - tt 25 °C
     - -0.47 ps (+0.15 ps before the junctions)
     - 64 / 75 ps (48 / 56 ps)
     - 0.025 mV (0.07 mV)
   * - tt -40 °C / 125 °C
     - -0.25 / -0.93 ps (+0.33 / -0.19 ps)
     - 60 / 70, 69 / 80 ps (45 / 53, 52 / 60 ps)
     - 0.026 / 0.024 mV (0.08 / 0.07 mV)
   * - ss 125 °C / -40 °C
     - -1.80 / -0.82 ps (-0.67 / +0.12 ps)
     - 94 / 107, 81 / 94 ps (70 / 81, 61 / 71 ps)
     - 0.014 / 0.015 mV (0.04 / 0.04 mV)
   * - ff -40 °C / 125 °C
     - +0.09 / -0.36 ps (+0.44 / +0.07 ps)
     - 46 / 54, 53 / 62 ps (34 / 41, 40 / 47 ps)
     - 0.048 / 0.040 mV (0.13 / 0.11 mV)

The kick is the larger of the two ``div`` levels. Every decision settles
within 143 ps (ss, 125 °C) at 0.02 ps from the threshold, against 113 ps
before the junctions. The threshold is a static phase offset to the loop,
and the junctions move it by up to 1.1 ps.

Block power at TT is in the Power section, from the ``power`` bench, which
judges the ``power`` row.

Specification rows
------------------

Every row of the specification and every project row, at each corner and
point that it holds, from the clean-clone CI run of commit b4657f1 (``signoff run signoff/pll.toml``). The
figure is the bench's own line in its run folder, the margin its distance
to the nearer limit in the row's unit (positive inside), the source says
whether it comes from transistors, the model on transistor block runs, the
RTL or the flow, and the last column is signoff's verdict for the row as its
report gives it. A row that is not met stands in ``signoff/pending`` with
its reason. The table is generated by ``benches/report/spec_table.py`` from
that run (``--rst``), which also writes the README's table of worst points
and each job's CPU; random jitter and the spur are estimates from device
noise and simulated sensitivities.

.. include:: spec_table.rst

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project; its
first lines say that it is a deliberate test bug. The fault must fail the
check it names, and the last column is signoff's verdict and text for it in
the clean-clone CI run of commit b4657f1 (generated by ``benches/report/spec_table.py --faults-rst``). The two
circuit faults aim at project rows that hold one point of a row judged in
full at every corner: ``band_overlap_typical`` (tt, 125 °C, wire scale 1)
for ``band_overlap``, and ``lock_time_typical`` (tt, wire scale 1) for
``lock_time``.

.. include:: faults_table.rst

Every transistor figure of this revision has the source and drain junctions
of every device (see Junctions), except the whole transistor settling of
commit f594bcb and the figures that name an earlier run.
