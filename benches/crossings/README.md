# Corner crossings

The sign-off corners pair slow devices with heat, low supply and +20% passives, and fast devices with cold, high supply and -20% passives. The specification's ranges also allow the crossings below, so `crossings.py` runs each block's shortest bench once at each of them, one run at a time, at wire scale 1. The crossings are listed once in `benches/lib/crossing.py`.

| Crossing | Process | Temperature | Supply | res_scale and cap_scale |
| --- | --- | --- | --- | --- |
| ss_cold | ss | -40 °C | 0.665 V | 1.2 |
| ff_hot_low | ff | 125 °C | 0.665 V | 0.8 |
| ss_fast_rc | ss | 125 °C | 0.665 V | 0.8 |
| ff_slow_rc | ff | -40 °C | 0.735 V | 1.2 |

    python3 benches/crossings/crossings.py --run build/run/crossings

It prints one table row as each run ends and writes the whole table to `crossings.txt` and the figures to `crossings.json` in the run folder. It exits non-zero when any check fails or any bench does not give its figures. `--block` and `--crossing` select a subset. Each block bench takes `--crossing NAME` on its own (`benches/tspc_div/sweep.sh RUNDIR NAME` for the divider sweep).

## Benches and checks

| Block | Run at each crossing | Block checks | Specification rows |
| --- | --- | --- | --- |
| bias | `run_bias.py`, start-up, shut-off and restart | starts, restarts, `vbn` below 50 mV when disabled | none |
| cml_buf | `run_cml_buf.py`, input swings of 0.25, 0.30 and 0.35 V | output swing within 5% over the input range, delay shift within 0.3 ps (the lane buffer line of the phase spacing budget) | none |
| tspc_div | `run.sh` at 3.0 GHz from the stand-in latch | 12 input cycles and 6 `fcnt` edges per `fdiv` period, outputs held low in reset | none |
| cml_div | `phases_bench.py`, c2d and cml_div at 6 GHz, trim 8, real loads | divides by 2, clock duty error within 0.8 ps, worst spacing error within 1.2 ps (duty and latch lines of the budget) | phase spacing within 3 ps and swing match within 10% at the divider outputs, one run with no mismatch |
| dco | `sweep.py --ends`, band 127 fine 0 and band 0 fine 511 | none | 6.0 GHz inside the range, 5.0 and 7.0 GHz reached |
| dco_points | the same two codes on the point deck of the model bench | none | as dco |
| bbpd | `bbpd_bench.py`, threshold by bisection and a check deck | the bench's own decision checks at 20 ps, 500 ps and beside the threshold, decision settled within 2 ns (before the reference falls) | none |

The detector threshold is a static phase offset and has no target. Its `near_zero_correct` figure is 0 whenever the threshold lies more than 0.1 ps from zero, which is also the case at the sign-off corners.

## Results

The table below is the output of one run of `crossings.py` on transistors, with every figure from the schematic blocks. CPU is the run's own ngspice and script time on one core. The `bias` and `cml_div` rows are from the blocks before their re-sizing against threshold mismatch; the rerun of those two blocks on the re-sized ones is in the datasheet's Crossings section.

| Block | Crossing | Figures | Block checks | Specification rows | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| bias | ss_cold | 31.7 µA, `vbn` 0.344 V, start 11.0 ns, restart 11.0 ns | pass | - | 10 |
| bias | ff_hot_low | 74.2 µA, `vbn` 0.378 V, start 4.4 ns, restart 4.4 ns | pass | - | 10 |
| bias | ss_fast_rc | 60.6 µA, `vbn` 0.429 V, start 5.4 ns, restart 5.4 ns | pass | - | 10 |
| bias | ff_slow_rc | 26.7 µA, `vbn` 0.285 V, start 9.8 ns, restart 9.8 ns | pass | - | 10 |
| cml_buf | ss_cold | in 290 mV, out 223 mV (222 to 223), delay 10.1 ps, shift -0.03 / +0.05 ps | pass | - | 5 |
| cml_buf | ff_hot_low | in 292 mV, out 320 mV (311 to 324), delay 5.0 ps, shift -0.07 / +0.04 ps | pass | - | 5 |
| cml_buf | ss_fast_rc | in 286 mV, out 251 mV (244 to 254), delay 5.2 ps, shift -0.03 / +0.03 ps | pass | - | 5 |
| cml_buf | ff_slow_rc | in 291 mV, out 202 mV (201 to 202), delay 10.1 ps, shift +0.04 / -0.06 ps | pass | - | 5 |
| tspc_div | ss_cold | 12 cycles, 6 `fcnt`, delay 110 ps, duty error 10.2 ps | pass | - | 27 |
| tspc_div | ff_hot_low | 12 cycles, 6 `fcnt`, delay 76 ps, duty error 7.0 ps | pass | - | 26 |
| tspc_div | ss_fast_rc | 12 cycles, 6 `fcnt`, delay 105 ps, duty error 9.2 ps | pass | - | 25 |
| tspc_div | ff_slow_rc | 12 cycles, 6 `fcnt`, delay 71 ps, duty error 7.3 ps | pass | - | 26 |
| cml_div | ss_cold | duty -0.72 ps, skew +0.24 ps, worst spacing -0.65 ps, I / Q 249 / 244 mV | pass | pass | 35 |
| cml_div | ff_hot_low | duty -0.47 ps, skew +1.27 ps, worst spacing -0.14 ps, I / Q 328 / 325 mV | pass | pass | 36 |
| cml_div | ss_fast_rc | duty -0.53 ps, skew +1.10 ps, worst spacing +0.07 ps, I / Q 260 / 254 mV | pass | pass | 34 |
| cml_div | ff_slow_rc | duty -0.68 ps, skew +0.21 ps, worst spacing -0.62 ps, I / Q 229 / 225 mV | pass | pass | 36 |
| dco | ss_cold | 1.788 to 9.077 GHz | - | pass | 18 |
| dco | ff_hot_low | no result, time step too small on `en_in` at 0.29 ns | - | FAIL | 5 |
| dco | ss_fast_rc | 2.188 to 9.361 GHz | - | pass | 17 |
| dco | ff_slow_rc | no result, time step too small on `en_in` at 0.19 ns | - | FAIL | 2 |
| dco_points | ss_cold | 1.788 to 9.083 GHz | - | pass | 25 |
| dco_points | ff_hot_low | 3.297 to 12.486 GHz | - | pass | 25 |
| dco_points | ss_fast_rc | 2.190 to 9.370 GHz | - | pass | 16 |
| dco_points | ff_slow_rc | 3.023 to 13.488 GHz | - | pass | 26 |
| bbpd | ss_cold | threshold +0.12 ps, slowest decision 88 ps, clock to `early` 61 / 71 ps | pass | - | 155 |
| bbpd | ff_hot_low | threshold +0.04 ps, slowest decision 71 ps, clock to `early` 43 / 51 ps | pass | - | 157 |
| bbpd | ss_fast_rc | threshold -0.28 ps, slowest decision 91 ps, clock to `early` 58 / 69 ps | pass | - | 161 |
| bbpd | ff_slow_rc | threshold +0.33 ps, slowest decision 57 ps, clock to `early` 40 / 47 ps | pass | - | 151 |

Every block works at every crossing. The two failed rows are the oscillator sweep bench, which stops on a time step too small on its enable input at both ff crossings and at the plain ff corner at -40 °C alike. Its enable is raised by a PWL source after the supply ramp, through a kit inverter, while the point deck of the model bench holds the enable from the start and runs at the same crossings. The same two codes on that deck cover 5.0 to 7.0 GHz at all four crossings.

The bias current is a constant-gm current and falls as the square of `res_scale`, so ff_slow_rc gives the lowest current of any corner or crossing run (26.7 µA, against 52.3 µA in the bias bench's ff run at -40 °C and 31.7 µA at ss_cold). The CML swings follow it. The lane buffer output is 202 mV there, against 255 mV in the lane buffer bench's ff run at -40 °C, and the divider's I swing is 229 mV. No check fails on it.

The single-ended skew between `ckp` and `ckn` is largest at ff_hot_low (+1.27 ps) and ss_fast_rc (+1.10 ps), against +0.68 ps at tt and 25 °C and +1.08 ps at ss and 125 °C from the same bench. The divider sees the differential clock, whose duty error stays within 0.8 ps at all four crossings (-0.72 ps at worst) while the ss corner at 125 °C gives -0.99 ps.
