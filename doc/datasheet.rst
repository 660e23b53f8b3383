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
     - LOCK_LOCKED
     - transistors, ``lock`` bench
   * - settling time (``lock.settle_ns``)
     - LOCK_SETTLE ns
     - transistors, ``lock`` bench
   * - peak phase error (``lock.peak_error_ps``)
     - LOCK_PEAK ps
     - transistors, ``lock`` bench
   * - start: band, fine code, frequency offset
     - LOCK_START
     - transistors, ``lock`` bench
   * - CPU time of the closed-loop run, one core (``lock.cpu_s``)
     - LOCK_CPU s
     - ``lock`` bench

The run starts in the tracking gear (β 2 codes, α 1/32 code) at the lock code
plus 2 with the divider edge 20 ps ahead of the reference. It counts as locked
when the phase error stays within ±10 ps for at least 64 reference cycles to
the end of the run, with decisions of both signs there, and ``fcnt`` gives 6
edges in every reference cycle. The time step is capped at 50 points a DCO
cycle. The ss and ff results of the same bench are LOCK_CORNERS.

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

BLOCK_TABLES

Specification rows
------------------

Every row of the specification other than ``lock_typical`` is open, with its
reason, in ``signoff/pending``. Random jitter and phase noise, when they are
given, will be estimates from device noise and simulated sensitivities,
because ngspice has no periodic noise analysis.
