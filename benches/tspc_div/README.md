# tspc_div testbench

The transient testbench drives `inp`/`inn` from a stand-in for latch A of the CML divider: an SLVT differential pair with 2.4 kΩ loads, a mirrored tail and 3 fF a side for the latch's own devices, switched by kit inverters from a 20 ps PULSE through 200 Ω. It gives about 0.30 V a side at tt. `rstb` comes from kit inverters, `out` and `fcnt` each drive a kit INVx1 with 1 fF, and every port carries the 1 fF inter-block wire. Reset is held for 2 ns, released for 13.5 ns and asserted again.

`run.sh RUNDIR CORNER TEMP FIN` runs one case and `measure.py` reads its waveform. `sweep.sh RUNDIR` runs tt, ss and ff at both temperature ends and at 2.5, 3.0 and 3.5 GHz, and exits non-zero if any case fails to divide. `cin.sh RUNDIR CORNER TEMP` gives the small-signal input capacitance a side.

| Figure | Definition |
| --- | --- |
| cycles_per_out | falling crossings of `inp`-`inn` between consecutive `out` rising edges, must be 12 |
| fcnt_per_out | `fcnt` rising edges in the same window, must be 6 |
| release_cycles | input crossings from `rstb` rising to the crossing that launches the first `out` edge |
| delay_ps | launching input crossing to `out` rising edge |
| duty_error_ps | worst high time of `out` minus half its period |
| power_uw | divider supply power over whole `out` periods |
| reset_out_max_v, reset_fcnt_max_v | highest level while reset is asserted, with the input clock running |
