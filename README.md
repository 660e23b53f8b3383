# okapi-quad

okapi-quad is the sampling clock of a four-way time-interleaved ADC on the
ASAP7 predictive kit. A bang-bang digital PLL locks a three-stage inverter-ring
DCO to 24 times a 250 MHz reference, and a CML divide-by-2 splits its 6.0 GHz
into four 3.0 GHz phases 83.33 ps apart, one for each ADC lane. The supply is
0.7 V ±5% and the range is -40 to 125 °C. Every analog block is a hand-written
SPICE subcircuit on the kit's BSIM-CMG transistors, and the logic is
synthesisable SystemVerilog clocked from the reference.

```
          ref
           ├────────────────────────┐
           v                        v
       ┌───────┐  early   ┌──────────────────────┐  band, fine  ┌─────┐
       │ bbpd  ├─────────>│ logic                ├─────────────>│ dco │
       └───^───┘          │ sequencer, counter,  │              └──┬──┘
           │ fdiv         │ loop filter, lock    │                 │ 6 GHz
       ┌───┴──────┐ fcnt  │ detect, registers    │              ┌──v──┐
       │ tspc_div ├──────>│                      │              │ c2d │
       └───^──────┘       └──────────┬───────────┘              └──┬──┘
           │ I/Ib                    │ trim                        │ ckp/ckn
           │              ┌──────────v─────────────────────────────v──┐
           └──────────────┤ cml_div   latch A (I/Ib)   latch B (Q/Qb) │<── vbn ── bias
                          └─────┬──────────┬──────────┬──────────┬────┘
                             cml_buf    cml_buf    cml_buf    cml_buf
                             lane 0     lane 1     lane 2     lane 3
```

Every analog block exists as transistors, and the whole logic is in
SystemVerilog: band search by frequency count, fine-gain count, fine preset,
geared acquisition, tracking with a sigma-delta fine code, a gain servo that
sets the tracking gain from the detector's decisions, drift tracking across
bands, lock and loss-of-lock detection, and a register block. An
edge-by-edge loop model in Python takes the blocks' figures from transistor
runs at each corner and runs the same logic through a bit-exact twin. The
loop locks in the model at every corner and both wire scales. With its
noise estimated from device noise and simulated sensitivities, the random
jitter at the slow corner is within the specification, and the gain servo
holds the tracking bandwidth near 7.7 MHz with under 1 dB of peaking at
every corner, also with every noise input halved or doubled. The DCO
covers 5.0 to 7.0 GHz with overlapping bands at every corner, temperature
end and wire scale, and the power at the typical corner is a quarter of the
limit. Over 16 mismatch seeds the lane spacing and the lane swings are
within the specification at every corner and both wire scales, after the
bias core and the converter were re-sized against threshold mismatch.
Every device carries source and drain junction areas and perimeters from
one stated geometry, which the kit's cards leave to the instance, and the
ring's fixed load was cut to keep its tuning with them.
The closed loop, with the loop filter's RTL in the tracking gear, locks at
the typical, slow and fast corners in the specification's two-run form
(a settling run with the behavioural oscillator and dividers fitted at the
corner and the detector on transistors, and ten reference cycles with every
block on transistors), and, on the blocks of commit f594bcb, before the bias and
converter were re-sized, also with the whole settling on transistors.
The model run from the same start settles within a cycle of both. Every
open item stands in `signoff/pending` with its reason.

## Results

Figures come from the clean-clone CI run of commit 32dd58b (`signoff run`),
each bench on transistors at the corner and the wire scale, with source and
drain junctions on every device, and the model on block parameters measured
the same way. Each cell gives wire scale 1 / wire scale 2, and the worst of
-40 and 125 °C for the DCO. Jitter is an estimate from device noise and
simulated sensitivities.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| DCO lowest frequency, worst of -40 and 125 °C, GHz | at most 5.0 | 2.794 / 2.793 | 1.825 / 1.825 | 4.265 / 4.265 |
| DCO highest frequency, worst of -40 and 125 °C, GHz | at least 7.0 | 10.10 / 10.02 | 7.70 / 7.63 | 12.82 / 12.74 |
| smallest band overlap in 5 to 7 GHz, % of a step | at least 0 | 193 / 148 | 115 / 82 | 348 / 277 |
| lane spacing error, worst of 16 seeds, ps | at most 3.0 | 2.29 / 2.33 | 2.65 / 2.67 | 2.27 / 2.18 |
| lane swing spread, worst of 16 seeds, % | at most 10 | 0.23 / 0.26 | 0.76 / 0.79 | 0.33 / 0.34 |
| power, mW | at most 20 | 5.11 / 5.12 | – / – | – / – |
| tracking bandwidth, MHz | 5 to 10 | 7.62 / 7.74 | 7.81 / 7.67 | 7.84 / 7.67 |
| jitter peaking, dB | at most 1.0 | 0.72 / 0.79 | 0.75 / 0.79 | 0.68 / 0.69 |
| lock time from reset, worst of 200 runs, µs | at most 4.0 | 3.70 / 3.70 | 3.68 / 3.69 | 3.66 / 3.67 |
| random jitter 10 kHz to 100 MHz, ps (estimate) | at most 4.0 | – / – | 0.98 / 0.95 | – / – |
| cycle slips in the -40 to 125 °C ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| smallest fine step, mean steps | at least 0.25 | 0.92 / 0.93 | 0.96 / 0.98 | 0.91 / 0.91 |
| reference spur, dBc (stretch) | at most -35 | -167 / -173 | -179 / -160 | -164 / -179 |

Every row above is met. The bandwidth and peaking come from the jitter
transfer summed over 8 seeds, with the gain servo settled from the counted
gain; the seeds' own bandwidths spread by 0.7 to 1.4 MHz (datasheet, Loop
model). With every noise input halved or doubled the bandwidth stays within
7.4 to 8.2 MHz and the peaking under 1 dB at every corner (`make
model-noise`, datasheet). The longer gain count that the servo's start
needs added 0.75 µs to the lock time, which leaves 0.3 µs of margin. The
DCO, lane and lock rows are those of the run of commit 77877ab to the last
digit, since the blocks did not change. The logic bench (`signoff sim
signoff/pll.toml logic`) passes 21 of 21 cases with 0 failures, and the
reset bench gives 0 unknown outputs after reset.

A drift move still runs the widest gear with `lock` high: the largest phase
error while `lock` is high in the -40 to 125 °C ramp is 117 to 137 ps
(`model.ramp_peak_error_ps`), against the 10 ps lock window. That repair,
and the `lock` bench at the product's own gain, are open in
`signoff/pending`.

The `lock` bench runs the two-run form in CI, since the whole settling on
transistors takes 41 to 54 minutes of CPU a corner. In the clean-clone CI
run of commit 77877ab, started 1 MHz above 6 GHz with a 20 ps phase error,
the settling run (behavioural oscillator and dividers, transistor detector)
settles into the ±10 ps window in 88, 60 and 112 ns at tt, ss and ff, with
peak errors of 20.54, 20.21 and 20.62 ps, and holds 39, 37 and 40 cycles
beyond the 64 needed. The ten cycles on transistors from the same start
give six `fcnt` edges in every cycle and move the code down by 2.06, 2.12
and 1.97 codes, and their phase error stays within 0.81, 2.60 and 0.17 ps
of the settling run's; they take 317 to 333 s of CPU. The model, run by the
same bench from the same start, settles in the same cycle as the settling
run and peaks within 0.07% of it (limits 20%). With every block on
transistors for the whole settling (`make lock-full`, run by CI on commit
f594bcb, before the junctions and before the bias and converter were
re-sized), the loop settled in 100, 84 and 108 ns with peaks of 20.3, 20.4
and 20.4 ps.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files at wire
scale 1, the lock plot by `benches/lock/plot.py` from the lock bench's
`cycles.csv` at tt, both from the clean-clone CI run of commit 77877ab, and
the phase noise plot by `benches/noise/plot.py` from that of commit
32dd58b. The block figures, the logic's
ports and registers and each figure's run are in the datasheet
(`doc/datasheet.rst`).

With a step cap of 50 points a DCO cycle, the kit's BSIM-CMG cards
stalled ngspice's time step just after a reference edge at ff and -40 °C,
and a scratch copy of the cards without the gate tunnelling current ran
clean (see `doc/failures.rst`). Every deck that runs the oscillator in the
loop now caps the step at 100 points a 6 GHz cycle, about 1.4 times the
CPU. The `lock` bench would still rerun a stalled run with the step cap 3%,
6% and 9% lower, and prints how many reruns it needed.

## Sign-off

The project needs `signoff`, its sign-off tool, installed on the machine
(`signoff help`). It runs the benches at the typical, slow and fast corners and
holds each figure to the specification's limits, which are copied unchanged in
`signoff/pll.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list `signoff/pending`,
which CI prints.

| Command | What it does |
| --- | --- |
| `make test` | the project's tests (pytest: measurement code, logic twin, lint and synthesis) |
| `make lock CORNER=tt` | the closed-loop `lock` bench at one corner, two-run form (`signoff sim`) |
| `make lock-full CORNER=tt` | the same bench with the whole settling on transistors, about an hour of one core |
| `make model CORNER=tt` | the `model` bench at one corner, both wire scales (`signoff sim`) |
| `make model-noise` | the model with every noise input halved and doubled, on the parameters of the last `make signoff` at tt and ss (`NOISE_PARAMS` to name others) |
| `make logic-bench` | the self-checking logic bench around the model, in Icarus |
| `make reset` | the logic's reset bench in Icarus |
| `make logic` | the loop filter's Icarus testbenches |
| `make blocks CORNER=tt` | the block benches (`dco`, `bias`, `cml_buf`, `cml_div`, `tspc_div`, `bbpd` one at a time) in `build/run` |
| `make fine-bank CORNER=tt` | the fine bank's steps across every 32-code and low-bit boundary at -40 and 125 °C |
| `make tspc-chain` | the feedback divider from the real `cml_div` at ss and -40 °C with the I swing cut |
| `make dco-bench CORNER=tt` | the `dco` sign-off bench at one corner, both temperature ends and wire scales (`signoff sim`) |
| `make phases CORNER=tt` | the `phases` bench over 16 mismatch seeds at one corner, both wire scales (`signoff sim`) |
| `make power` | the `power` bench at tt, both wire scales (`signoff sim`) |
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI |
| `make junctions` | the junction geometry on every netlist, and its capacitance on one device |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

## CI time and CPU

`time bash .ci/run` on a clean clone of commit 32dd58b, with an empty HOME
and a copy of the shared documents beside it, on 8 cores, took 41 min 16 s
of wall and 223.4 minutes of CPU (222.0 user and 1.4 system), 3.72
CPU-hours, and ended SIGNOFF OPEN with 21 of the 24 specification items
met, everything else on `signoff/pending`, and the three planted faults
caught. The tests gave 739 passed and 1 expected failure in 45 s. The
benches took 2030 s of wall and the faults 398 s. That is over the aim of
30 minutes and 3 CPU-hours and within 45 minutes and 4 CPU-hours. On a
machine of 2 cores the same run would take about its CPU time divided by
two, 112 minutes, against the 120 minutes after which a landing is
refused, so the next benches must be paid for with cuts.

The gain servo added about 5 s of CPU a `model` job (17 to 18 s of model
against 10 to 13) and about 2 minutes to the logic bench. The `lock` bench,
which did not change, took 4351 s (1252, 1469 and 1630 s at tt, ss and ff)
against 4812 s in the run of commit 77877ab, with the same figures; its
start placement alone moved from 643 to 964 s a corner to 576 to 818 s.

In the run of commit 77877ab the junctions added 22.6 minutes of CPU against the run of commit 2b8e798
(3.44 CPU-hours, 36 min 28 s), nearly all in the `lock` bench, which took
4812 s against 3661 s. Its start placement took 643 to 964 s a corner
(443 to 646 s before), because the oscillator's point runs now read the
ring while its off band plates still settle from start-up, 6 codes low at
tt and 13 at ss, so more open-loop runs of the whole deck are needed to
bracket the start (design failures, Point runs read the ring before its
plates settle). Its settling run and check took 660 to 725 s a corner
against 576 to 606 s, and a whole corner 1443 to 1739 s against 1129 to
1313 s. The other benches: `dco` 2249 s (158 to 221 s
a job), `phases` 1350 s (199 to 285 s), `model` 3604 s (524 to 667 s),
`power` 398 s (195 to 203 s).

Every ngspice run takes a core from one pool of lock files, as many as the
machine has cores, before it starts (`benches/lib/spice_run.py`), and waits
while all are taken. signoff runs up to eight jobs at once and several
benches start independent runs side by side, so the pool keeps the machine
at one ngspice process a core, and a bench whose neighbours have ended
takes their cores for its own runs.

The two circuit faults run one point each. `band_weight` is aimed at
`band_overlap_typical` and `fine_polarity` at `lock_time_typical`, project
rows with the specification's limits at tt, 125 °C and wire scale 1 (the
`dco` bench) and at tt and wire scale 1 (the `model` bench). The rows that
they stand for, `band_overlap` and `lock_time`, are still judged at every
corner and point. In the run of commit 32dd58b `band_weight` gave an overlap of
-100% (bands 63 and 64 out of order), `fine_polarity` a lock time of 10 µs
with all 200 runs unlocked, and `gear_stuck` 14 failed cases of the logic
bench.

The CPU budget was cut from the clean-clone run of commit a249323 to that
of commit 2b8e798 as below. CPU of one job, read from the benches' own
figures in the logs of each run (`cpu_s` and its parts):

| Bench | Jobs | One job before, s | One job after, s | Bench after, s | What changed |
| --- | --- | --- | --- | --- | --- |
| `dco` | 12 | 466 to 653 | 150 to 255 | 2328 | bands away from 5 to 7 GHz scanned once at 20 points a cycle, the window's bands on one common step; the fine curve left to the `model` bench, which measures it at both temperature ends |
| `phases` | 6 | 528 to 649 | 221 to 258 | 1428 | band search by secant at 50 points a cycle (5 to 7 runs instead of 15), the bias block started at its operating point, 1.3 ns of settling and two lane cycles |
| `model` | 6 | 1012 to 1171 | 495 to 616 | 3409 | band grid in stepped-code transients instead of 42 point runs, fine curves at two periods a code read on a cubic, impulse sensitivity at 100 points a cycle, the divider's restart read from the edge-noise run |
| `lock` | 3 | 2069 to 2250 | 1129 to 1313 | 3661 | band and fine search on the oscillator with its next stage, two short open-loop runs of the whole deck instead of 13 whole-deck runs and two long ones |
| `power` | 2 | 196 to 199 | 178 to 184 | 362 | none |
| `logic`, `reset` | 1 each | | 59, under 10 | | none |
| faults | 3 | 2744 s of wall | `band_weight` 219, `gear_stuck` 56, `fine_polarity` not printed | 326 s of wall | one point each |

`fine_polarity`'s bench stops at the lock code, before it prints its CPU.
The run's CPU less every job that printed its own leaves about 870 s for
that fault, the reset bench, the tests, pip and signoff itself.

Two benches stay over their share of a 3-hour budget. The `lock` bench's
settling run and transistor check take 576 to 606 s a corner in the
specification's two-run form, whose ten transistor cycles, run length
(the model's settling time with a quarter more, 64 hold cycles and 32
spare) and start rule are set by the specification and the design review;
placing the start takes 443 to 646 s more, of which the two open-loop runs
of the whole deck that must bracket 1 MHz above 6 GHz within a quarter of a
code are most. The `model` bench's fine curves through 82 boundary codes
at both temperature ends are its largest part, and at 50 points a cycle, or
with one settling cycle a code, their steps read up to 0.36 and 0.52 codes
off against the 0.25 codes of `fine_monotonic` (design failures, CI over
its CPU budget). Moving the DCO's band and fine decoders into the logic
would save about 16% of each oscillator run (a point run at tt took 8.7 s
of CPU without them against 10.3 s), so that change of the blocks' ports
was not made.

Every figure before and after, at each point (before: the clean-clone run
of commit cb9ec88, the last whose figures were all kept, since the commits
up to a249323 changed only how runs were spread over the cores; after:
commit 2b8e798), with the accuracy each bench states:

| Bench, figure | Accuracy | Before (tt, ss, ff; wire scale 1 / 2) | After |
| --- | --- | --- | --- |
| `dco` fmin, -40 °C, GHz | 0.1% | 2.744/2.744, 1.788/1.787, 4.212/4.211 | 2.746/2.746, 1.789/1.788, 4.212/4.211 |
| `dco` fmin, 125 °C, GHz | 0.1% | 2.371/2.370, 1.548/1.548, 3.627/3.626 | 2.372/2.372, 1.549/1.549, 3.629/3.629 |
| `dco` fmax, -40 °C, GHz | 0.1% | 12.23/12.12, 9.081/8.982, 15.88/15.77 | 12.23/12.12, 9.081/8.982, 15.88/15.77 |
| `dco` fmax, 125 °C, GHz | 0.1% | 10.39/10.30, 7.724/7.642, 13.51/13.41 | 10.39/10.30, 7.724/7.642, 13.51/13.41 |
| `dco` overlap, -40 °C, % | 2% of the value | 202/152, 115/81, 367/286 | 209/156, 119/84, 381/294 |
| `dco` overlap, 125 °C, % | 2% of the value | 240/181, 142/103, 404/317 | 240/180, 146/105, 423/329 |
| `phases` spacing, ps | ±0.1 | 2.01/2.01, 2.37/2.41, 1.74/1.84 | 1.92/2.01, 2.40/2.40, 1.66/1.76 |
| `phases` swing spread, % | ±0.15 | 0.39/0.30, 0.59/0.64, 0.40/0.22 | 0.29/0.38, 0.68/0.80, 0.15/0.16 |
| `phases` duty, ps | ±0.05 | 1.00/0.99, 1.04/1.05, 0.99/1.00 | 1.00/1.03, 1.06/1.10, 1.05/1.00 |
| `model` lock time, µs | ±0.04 | 2.94/2.90, 2.98/3.01, 2.89/2.88 | 2.93/2.91, 2.97/3.01, 2.88/2.90 |
| `model` random jitter, ps | ±5% | 0.77/0.79, 1.65/1.65, 0.68/0.55 | 0.77/0.77, 1.71/1.68, 0.69/0.54 |
| `model` smallest fine step, codes | ±0.1 | 0.84/0.81, 0.61/0.64, 0.87/0.89 | 0.84/0.84, 0.66/0.66, 0.91/0.90 |
| `model` bandwidth, MHz | one-seed spread, ±1 at tt, ±0.4 at ss | 2.42/2.35, 2.01/1.92, 2.12/4.29 | 2.37/2.29, 2.09/2.01, 2.08/4.32 |
| `model` peaking, dB | one-seed spread, ±0.6 at tt, ±1.4 at ss | 0.86/0.38, 2.57/4.06, 2.41/0.97 | 0.50/0.85, 3.56/4.89, 1.99/0.78 |
| `model` slips | exact | 0 everywhere | 0 everywhere |
| `lock` locked, spare hold cycles | exact, ±3 | 1, 41 / 1, 39 / 1, 40 | 1, 39 / 1, 39 / 1, 40 |
| `lock` settling, ns; peak, ps | ±4, ±0.05 | 96, 20.5 / 84, 20.4 / 108, 20.5 | 96, 20.50 / 84, 20.45 / 108, 20.46 |
| `lock` model against settling run, % | ±4.2, ±0.05 | within 4.2 and 0.05 | 0.0 and within 0.06 |
| `power` total, mW | unchanged bench | 5.00/5.01 | 5.00/5.01 |

Figures that moved by more than their accuracy:

- `dco` overlap, up by 2.6 to 4.7% at nine points. Before, each window
  sweep ran on a step of its own, and a pair of bands split between two
  transients on different steps read low by up to 11% of a step. Single
  transients through the pairs at 200 points a 6 GHz cycle gave 155.7% at
  tt, -40 °C, wire scale 2 and 382.6% at ff, -40 °C, wire scale 1 (runs by
  hand), against 156% and 381% now and 152% and 367% before.
- `phases` swing spread at ss, wire scale 2 (+0.16) and ff, wire scale 1
  (-0.25 points), and duty at ff, wire scale 1 (+0.06 ps). The shorter run
  reads the swings while they still rise about 1% a lane cycle at ss, and
  the worst seed of the spread is seed 2 at some points and seed 12 at
  others. The spread stays under a tenth of its limit.
- `model` peaking at ss went up by 1.0 and 0.8 dB, within the one-seed
  spread; it is missed either way (K5 in the design review).
- `lock` spare hold cycles at tt went from 41 to 39, because the model's
  planned settling fell from 25 to 24 cycles, which sits on a cycle
  boundary (the open-loop frequencies of codes 233 and 234 moved by 0.007
  and 0.016 MHz with the shorter reading window).
- `lock` at ss: the start moved from 228 + 0.490 to 228 + 0.452 codes and
  the pair's step from 0.743 to 0.736 MHz with the open-loop runs' shorter
  window, both inside the start rule's quarter of a code, and the check's
  drop of the error over its ten cycles followed, from 3.17 to 3.64 ps,
  with the code moving 2.05 codes against 1.99.

The test command is `make test`. `.ci/run` installs the Python packages of
`requirements.txt`, runs `make test` and then `signoff run signoff/pll.toml`,
and fails unless the verdict is PASS or OPEN.

## Layout

| Folder | Contents |
| --- | --- |
| `blocks/` | one subcircuit a file: `bias`, `dco`, `c2d`, `cml_div`, `cml_buf`, `tspc_div`, `bbpd`, and the analog top `pll_top` |
| `benches/` | block benches, the `lock` and `model` benches, the logic and reset benches, the behavioural oscillator and dividers |
| `rtl/` | the logic: sequencer, frequency counter, loop filter, registers and their top `okapi_pll_logic` |
| `model/` | the loop model: tuning tables, analog edges, the logic's twin, noise |
| `tb/` | Icarus and cocotb testbenches and the d_cosim wrapper of the lock run |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml`, and `pending` |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | pytest, with `cases/` (model parameters written by the model bench) and `faults/` |

The tools are those of the machine: ngspice 45 with OSDI and d_cosim, Icarus
Verilog, Verilator, Yosys with `read_slang`, and the ASAP7 kit under
`$PDK_ROOT`.
