Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix that went into the design or the bench.

Oscillator
----------

Band span 7.3 to 1
   The first ring spanned 20.2 to 2.75 GHz against the 4.4 to 1 of the
   frequency plan, because the ring's own node capacitance is small next to
   the band bank. A fixed capacitor of 74 fF on each ring node brought the
   span to 11.1 to 2.54 GHz at TT.

Fine tuning collapsed and reversed
   With 5-fin varactor units, fine codes 0 and 511 differed by only 2.7 MHz.
   The 4-fin code-line drivers could not carry the varactor charge in each
   cycle, which diluted the capacitance of the high state. 16-fin line
   drivers restored about 0.5 MHz a code.

Singular varactor nodes at the operating point
   With the varactor body at vdd, the operating point failed with a singular
   matrix on the varactor internal nodes. The body is tied to the code line,
   with the same frequencies to the digit at TT.

Transient stall on the enable net
   Oscillator runs stopped with a time step too small on the enable net,
   nearly always at -40 °C, while the code and enable drivers were the kit's
   extracted inverters. Their parasitic networks hold resistors of a few
   tens of milliohms. The benches now take the kit's schematic inverters,
   and the same points run at -40 °C.

Bias and lane buffer
--------------------

Mismatched PMOS mirror
   With single 20 nm devices the two branches of the constant-gm core carried
   106 and 139 µA, because their drain voltages differ by 0.16 V and the
   drain-induced barrier lowering of a 20 nm channel is strong. Two 12-fin
   devices in series for each mirror device brought the branches within 1 to
   4%.

Buffer swing followed its input
   With a 16-fin SLVT input pair the buffer swing was 242, 267 and 279 mV for
   input swings of 0.25, 0.30 and 0.35 V, because the off side kept
   conducting while the on side was in triode. An RVT pair fixed it.

Tail squeezed at SS and 125 °C
   The 32-fin RVT pair held the tail node at 0.188 V, below the tail's
   saturation voltage of 0.197 V, and the tail current fell 14%. A 48-fin
   pair lowers the gate-source voltage and raises the tail node to 0.221 V.

Closed loop and its bench
-------------------------

Time step too small in the behavioural loop
   The behavioural top left its code and enable ports without capacitance,
   and a kit inverter driving such a node stalled the time step in the first
   10 ps. The behavioural top now carries the same 1 fF inter-block wire on
   every port as the transistor top.

Edge counts of 5 and 7 in a locked loop
   In lock the ``fcnt`` edges line up with the reference edges, so a count
   between consecutive reference edges gave 5 and 7 in turn. The bench counts
   in windows that start half an ``fcnt`` period after each reference edge.

Lock run of 17 minutes with behavioural blocks
   At 200 points a DCO cycle the behavioural loop took 1.3 million time
   points. The lock run caps the step at 50 points a DCO cycle, because the
   reference source sets breakpoints at its edges and the step control
   refines every fast edge, and the oscillator sweep uses the same cap so
   that its lock code is the loop's own.
