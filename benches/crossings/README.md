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

The table below is the output of `make crossings RUN=build/run` at commit 9265fa5, on transistors with the junction areas and perimeters of every device, with every figure from the schematic blocks. The `dco` rows are from `crossings.py --block dco` at commit 0218863, because the sweep script did not find its header from a relative run folder in the first run. CPU is the run's own ngspice and script time on one core.

| Block | Crossing | Figures | Block checks | Specification rows | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| bias | ss_cold | 129.9 µA, `vbn` 0.346 V, start 3.4 ns, restart 3.3 ns | pass | - | 16 |
| bias | ff_hot_low | 306.7 µA, `vbn` 0.383 V, start 1.5 ns, restart 1.5 ns | pass | - | 15 |
| bias | ss_fast_rc | 248.6 µA, `vbn` 0.434 V, start 1.8 ns, restart 1.8 ns | pass | - | 16 |
| bias | ff_slow_rc | 105.2 µA, `vbn` 0.284 V, start 2.9 ns, restart 2.8 ns | pass | - | 16 |
| cml_buf | ss_cold | in 277 mV, out 228 mV (227 to 229), delay 10.6 ps, shift +0.05 / -0.04 ps | pass | - | 8 |
| cml_buf | ff_hot_low | in 291 mV, out 326 mV (315 to 330), delay 5.5 ps, shift -0.07 / +0.06 ps | pass | - | 8 |
| cml_buf | ss_fast_rc | in 284 mV, out 255 mV (247 to 259), delay 5.8 ps, shift -0.04 / +0.03 ps | pass | - | 7 |
| cml_buf | ff_slow_rc | in 271 mV, out 201 mV (200 to 202), delay 10.6 ps, shift +0.11 / -0.10 ps | pass | - | 7 |
| tspc_div | ss_cold | 12 cycles, 6 `fcnt`, delay 144 ps, duty error 14.8 ps | pass | - | 29 |
| tspc_div | ff_hot_low | 12 cycles, 6 `fcnt`, delay 99 ps, duty error 10.2 ps | pass | - | 27 |
| tspc_div | ss_fast_rc | 12 cycles, 6 `fcnt`, delay 142 ps, duty error 14.3 ps | pass | - | 30 |
| tspc_div | ff_slow_rc | 12 cycles, 6 `fcnt`, delay 89 ps, duty error 10.0 ps | pass | - | 31 |
| cml_div | ss_cold | duty -0.43 ps, skew +0.82 ps, worst spacing -0.98 ps, I / Q 237 / 240 mV | pass | pass | 41 |
| cml_div | ff_hot_low | duty -0.47 ps, skew +1.51 ps, worst spacing +0.57 ps, I / Q 311 / 315 mV | pass | pass | 38 |
| cml_div | ss_fast_rc | duty -0.62 ps, skew +1.37 ps, worst spacing +0.78 ps, I / Q 243 / 244 mV | pass | pass | 38 |
| cml_div | ff_slow_rc | duty -0.56 ps, skew +0.54 ps, worst spacing -1.18 ps, I / Q 205 / 208 mV | pass | pass | 43 |
| dco | ss_cold | 1.825 to 9.050 GHz | - | pass | 19 |
| dco | ff_hot_low | 3.326 to 11.766 GHz | - | pass | 20 |
| dco | ss_fast_rc | 2.210 to 8.753 GHz | - | pass | 17 |
| dco | ff_slow_rc | 3.083 to 13.472 GHz | - | pass | 21 |
| dco_points | ss_cold | 1.825 to 9.051 GHz | - | pass | 44 |
| dco_points | ff_hot_low | 3.332 to 11.775 GHz | - | pass | 24 |
| dco_points | ss_fast_rc | 2.212 to 8.753 GHz | - | pass | 31 |
| dco_points | ff_slow_rc | 3.088 to 13.492 GHz | - | pass | 26 |
| bbpd | ss_cold | threshold -0.82 ps, slowest decision 124 ps, clock to `early` 81 / 94 ps | pass | - | 169 |
| bbpd | ff_hot_low | threshold -0.47 ps, slowest decision 89 ps, clock to `early` 58 / 68 ps | pass | - | 163 |
| bbpd | ss_fast_rc | threshold -1.41 ps, slowest decision 138 ps, clock to `early` 82 / 95 ps | pass | - | 162 |
| bbpd | ff_slow_rc | threshold -0.06 ps, slowest decision 76 ps, clock to `early` 51 / 60 ps | pass | - | 166 |

Every block works at every crossing, and both oscillator benches cover 5.0 to 7.0 GHz at all four. The sweep script, which stopped on a time step too small on its enable input at both ff crossings before the devices had junction capacitance, now runs there.

The bias current is a constant-gm current and falls as the square of `res_scale`, so ff_slow_rc gives the lowest current of any corner or crossing run (105.2 µA). The CML swings follow it. The lane buffer output is 201 mV there and the divider's I swing 205 mV, and the divider's worst spacing error, -1.18 ps, comes within 0.02 ps of its 1.2 ps check.

The single-ended skew between `ckp` and `ckn` is largest at ff_hot_low (+1.51 ps) and ss_fast_rc (+1.37 ps). The divider sees the differential clock, whose duty error stays within 0.8 ps at all four crossings (-0.62 ps at worst).
