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

## Chain testbench

`chain.py` drives the divider from the real clock chain instead of the stand-in: a 6 GHz pulse through a kit inverter into `c2d`, then `cml_div` at trim code 8 with its `bias`, and the four `cml_buf` lane buffers with their route and lane loads on I and Q. The chain has no operating point that converges, so the run starts from zero and the bias starts up on its own. Reset is released at 10 ns and the run continues for three `fdiv` periods.

`--cut` lowers the latch A swing by a fraction c. A resistor of R(1 - c)/c, where R is the latch A load read from `blocks/cml_div.sp`, is placed from each I output to vdd, in parallel with the load, so the swing falls as it would with smaller load resistors and no source enters the path. The script prints, over the last `fdiv` period, the single-ended I swing, the larger peak-to-peak swing of the two input gates (`gp`, `gn`), their ratio, and whether every `fdiv` period holds 12 I cycles and 6 `fcnt` edges. It exits non-zero when a case does not divide.

    python3 benches/tspc_div/chain.py --run build/run/tspc_div_chain --corner ss --temp -40 --cut 0 0.2 0.3

| Corner | Cut | I swing (mV) | Gate swing (mV) | Gate / I | I cycles per fdiv | fcnt per fdiv |
| --- | --- | --- | --- | --- | --- | --- |
| ss, -40 °C | 0 | 252.9 | 206.8 | 0.82 | 12 | 6 |
| ss, -40 °C | 0.2 | 205.5 | 166.5 | 0.81 | 12 | 6 |
| ss, -40 °C | 0.3 | 179.5 | 147.9 | 0.82 | 12 | 6 |
| ss, -40 °C | 0.4 | 149.8 | 129.4 | 0.86 | 12 | 6 |
| ss, -40 °C | 0.5 | 126.0 | 110.7 | 0.88 | 12 | 6 |
| tt, 25 °C | 0 | 318.8 | 254.3 | 0.80 | 12 | 6 |
| ss, -40 °C | 0.6 | 103.4 | 88.7 | 0.86 | 12 | 6 |
| ss, -40 °C | 0.7 | 78.4 | 64.1 | 0.82 | 12 | 6 |
| ss, -40 °C | 0.8 | no `fdiv` edge after release | | | | |
| ff_slow_rc | 0 | 230.2 | 186.5 | 0.81 | 12 | 6 |
| ff_slow_rc | 0.2 | 189.3 | 152.5 | 0.81 | 12 | 6 |

On a full edge the 2 fF coupling capacitor passes about 0.8 of the I swing to the gate. The small-signal ratio at the inverter threshold is lower (about 0.6 at tt from `cin.sh`), because the self-biased inverter's input capacitance is largest where both of its devices conduct. The divider still divides with 70% of the I swing removed at ss and -40 °C (78 mV of I, 64 mV at the gate) and stops at 80%, so the 20% cut leaves 2.6 times the smallest I swing that divides and the input stage was kept at its size. `--crossing NAME` runs a corner crossing of `benches/lib/crossing.py` instead of `--corner` and `--temp`. ff_slow_rc gives the smallest I swing of the crossings, because the constant-gm tail current falls with the +20% resistors. Each case takes about 95 s of one core at ss and 130 s at tt.
