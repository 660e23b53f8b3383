okapi-quad datasheet
====================

okapi-quad generates the four 3.0 GHz sampling phases of a four-way
time-interleaved ADC from a 250 MHz reference. A bang-bang digital PLL locks a
three-stage inverter-ring DCO at 6.0 GHz, a CML divide-by-2 gives the I, Q, Ib
and Qb phases, and four CML buffers drive the lanes. The design is pre-layout
on the ASAP7 predictive kit at 0.7 V ±5% from -40 to 125 °C.

This is the first cut. Every block is transistors and the loop locks on
transistors at the typical corner, but the blocks are not yet tuned for the
specification's rows, and the figures of the specification that need the
model, the phases bench or the power bench are not measured yet. Every figure
below names the run that made it and says whether it comes from transistors
(the schematic netlists of ``blocks/``) or a behavioural run. Nothing here is
extracted from a layout. Doubled wire loads have been run only where a row says
so.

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

Closed loop
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Source
   * - lock reached and held (``lock.locked``)
     - 1
     - transistors, ``lock`` bench
   * - settling time (``lock.settle_ns``)
     - 176.000 ns
     - transistors, ``lock`` bench
   * - peak phase error (``lock.peak_error_ps``)
     - 25.015 ps
     - transistors, ``lock`` bench
   * - start: band, fine code, frequency offset
     - band 36, fine 275, 0.948 MHz
     - transistors, ``lock`` bench
   * - CPU time of the closed-loop run, one core (``lock.cpu_s``)
     - 1132 s by hand, 1460 s in the CI sign-off run
     - ``lock`` bench

The run starts in the tracking gear (β 2 codes, α 1/32 code) at the lock code
plus 2 with the divider edge 20 ps ahead of the reference. It counts as locked
when the phase error stays within ±10 ps for at least 64 reference cycles to
the end of the run, with decisions of both signs there, and ``fcnt`` gives 6
edges in every reference cycle. The time step is capped at 50 points a DCO
cycle. The TT run above is the bench run by hand on this revision; its error
entered the window 44 cycles after the start, which left 65 of the 64 cycles
that lock needs, so the run length of 108 cycles has little margin. It is held
there by the 20-minute ceiling on the run's CPU time. Its closed-loop run
stalled twice (see the design failures) and finished on its second rerun, with
the step cap 6% lower.

The sign-off run of CI on the same revision, with the three corners at once,
gave the TT figures to the digit, with 1460 s of CPU. At SS it locked in 76 ns
from band 11, fine code 280 (1.0 MHz fast), with a peak error of 20.1 ps and
1375 s of CPU. At FF the oscillator sweep stops on a stalled time step at
-40 °C, so the loop is not run there yet.

The same bench with the behavioural oscillator and dividers
(``benches/behavioural/pll_top_behavioural.sp``, 6.0 GHz at fine 256,
0.5 MHz a code) and the detector's behavioural flip-flop locked at tt in
132 ns with a peak error of 20.8 ps, in 107 s of CPU. That run checked the
d_cosim plumbing of the loop filter before the transistor blocks were joined.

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

The top band (band 0, fine 511) was measured at 11.1 GHz on a version of the
ring with 77 fF of fixed load a node, against 74 fF now. The sweep does not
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

Every row of the specification other than ``lock_typical`` is open, with its
reason, in ``signoff/pending``. Random jitter and phase noise, when they are
given, will be estimates from device noise and simulated sensitivities,
because ngspice has no periodic noise analysis.
