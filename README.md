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
The closed loop, with the loop filter's RTL in the tracking gear at the gain
that the logic counts at each corner, locks at the typical, slow and fast
corners in the specification's two-run form (a settling run with the
behavioural oscillator and dividers fitted at the corner and the detector on
transistors, and ten reference cycles with every block on transistors),
from a frequency step of four proportional steps with zero phase error. The
model from the same start peaks within 2% of the settling run and follows
the transistor cycles within 0.4 ps rms. Before lock the sequencer
measures the step to the neighbouring band, and drift moves run the narrow
gears with it. Every open item stands in `signoff/pending` with its reason.

## Results

Figures come from the clean-clone CI run of commit de6722c (`signoff run`),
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
| power, mW | at most 20 | 5.12 / 5.13 | – / – | – / – |
| tracking bandwidth, MHz | 5 to 10 | 7.62 / 7.74 | 7.81 / 7.67 | 7.84 / 7.67 |
| jitter peaking, dB | at most 1.0 | 0.72 / 0.79 | 0.75 / 0.79 | 0.68 / 0.69 |
| lock time from reset, worst of 200 runs, µs | at most 4.0 | 3.78 / 3.78 | 3.77 / 3.77 | 3.74 / 3.74 |
| random jitter 10 kHz to 100 MHz, ps (estimate) | at most 4.0 | – / – | 0.98 / 0.95 | – / – |
| cycle slips in the -40 to 125 °C ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| largest phase error with `lock` high in the ramp, ps (project row) | at most 10 | 28.1 / 42.0 | 67.8 / 13.0 | 66.7 / 343 |
| smallest fine step, mean steps | at least 0.25 | 0.92 / 0.93 | 0.96 / 0.98 | 0.91 / 0.91 |
| reference spur, dBc (stretch) | at most -35 | -167 / -173 | -179 / -160 | -164 / -179 |

Every row above is met but the ramp's phase error, which is pending. The bandwidth and peaking come from the jitter
transfer summed over 8 seeds, with the gain servo settled from the counted
gain; the seeds' own bandwidths spread by 0.7 to 1.4 MHz (datasheet, Loop
model). With every noise input halved or doubled the bandwidth stays within
7.4 to 8.2 MHz and the peaking under 1 dB at every corner (`make
model-noise`, on commit 32dd58b). The band probe added 0.08 µs to the lock
time, which leaves 0.22 µs of margin in the model and 0.08 µs in the logic
bench's eight start phases (3.92 µs), and the start wait was cut from 32 to
16 cycles to pay for it. The DCO and lane rows are those of the run of
commit 32dd58b to the last digit, since the blocks did not change, and the
power rose by 0.01 mW with the logic's larger sequencer. The logic
bench passes 21 of 21 cases with 0 failures, and the reset bench gives 0
unknown outputs after reset.

Drift moves now run gear 2 with a band step measured before lock, and most
moves stay within 5 to 11 ps, but the largest phase error while `lock` is
high in the -40 to 125 °C ramp is 13 to 343 ps (`model.ramp_peak_error_ps`,
117 to 137 ps before) against the 10 ps lock window, so that row is
pending. The misses are moves across the band bank's binary carries, which
are 30 to 55% larger than a unit step on transistors, and at ff and wire
scale 2 the probe itself crossed a carry (bands 79 to 80) and learned 115
codes against a unit step of 70 to 74. Probing and relearning only across
thermometer steps is the next repair of the logic, and binary cells whose
off plates scale with their units that of the band bank (design failures,
Drift moves disturbed the lanes while lock was high).

The `lock` bench runs the two-run form in CI, since the whole settling on
transistors takes 41 to 54 minutes of CPU a corner. In the clean-clone CI
run of commit de6722c both runs use the β and α that the logic counts on the
bench's own fine law (66, 58 and 72 in 1/256 of a code at tt, ss and ff,
servo held), and start from zero phase error 0.68, 0.75 and 0.68 MHz below
6 GHz (4.0, 4.5 and 4.0 proportional steps). The settling run (behavioural
oscillator and dividers, transistor detector) peaks at 13.15, 16.34 and
14.20 ps after the start cycle, settles into the ±10 ps window in 356, 852
and 400 ns, and holds 56, 98 and 58 cycles beyond the 64 needed. The ten
cycles on transistors give six `fcnt` edges in every cycle, stay within
0.29, 0.39 and 0.34 ps of the settling run (tolerance about 2 ps), and move
the code against the step by 0.17, 0.24 and 0.32 codes. The model from the
same start settles within 1.4% and peaks within 2.0% of the settling run
(limits 20%), and follows the transistor cycles within 0.05, 0.06 and 0.38
ps rms. With every block on transistors for the whole settling (`make
lock-full`, run by CI on commit f594bcb at the earlier fixed gain of 2
codes and a 20 ps start), the loop settled in 100, 84 and 108 ns.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files at wire
scale 1 from the clean-clone CI run of commit 77877ab, the lock plot by
`benches/lock/plot.py` from the lock bench's `cycles.csv` at tt of the
clean-clone CI run of commit de6722c, and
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
| `make flow` | the logic through OpenROAD-flow-scripts on asap7, its violations and slacks (`signoff sim`) |
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI |
| `make junctions` | the junction geometry on every netlist, and its capacitance on one device |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

## CI time and CPU

`time bash .ci/run` on a clean clone of commit de6722c, with an empty HOME
and a copy of the shared documents beside it, on 8 cores, took 46 min 47 s
of wall and 266.5 minutes of CPU (264.8 user and 1.7 system), 4.44
CPU-hours, and ended SIGNOFF OPEN with 21 of the 25 specification items
met, everything else on `signoff/pending`, and the three planted faults
caught (398 s of wall). The tests gave 752 passed and 1 expected failure in
69 s, and the benches took 2336 s of wall. That is over the aim of 30
minutes and 3 CPU-hours. On a machine of 2 cores the run would take about
its CPU time divided by two, 133 minutes, over the 120 minutes after which
a landing is refused (pending `ci_budget`).

CPU of each job, from the benches' own figures in the run's logs:

| Bench | Jobs | CPU a job, s | Parts |
| --- | --- | --- | --- |
| `dco` | 12 | 216 to 289 | |
| `phases` | 6 | 279 to 348 | |
| `model` | 6 | 665 to 882 | blocks 504 to 721, noise 136 to 187, model 23 to 26 |
| `lock` | 3 | 1196, 1552, 1316 (tt, ss, ff) | points 151 to 225, held run 177 to 202, settling run 364 to 675, check 361 to 403, model blocks 102 to 109 |
| `power` | 2 | 247, 251 | |
| `logic`, `reset` | 1 each | not printed | |

The same jobs took 1.1 to 1.4 times the CPU of the run of commit 32dd58b
on blocks and benches that did not change (`dco` 158 to 221 s a job then,
`phases` 199 to 285 s, the `model` bench's block runs 378 to 476 s), so this
machine ran slower than that one. The `lock` bench, rebuilt at the product's
gain with one held run in place of the bracket of open-loop runs, took 4064
s against 4351 s; its start placement fell from 576 to 818 s a corner to
344 to 413 s, and its settling run at ss, which now lasts 374 cycles of the
slower tracking gear, rose to 675 s. The logic's band probe costs the
`model` bench no measurable CPU.

Every ngspice run takes a core from one pool of lock files, as many as the
machine has cores, before it starts (`benches/lib/spice_run.py`), and waits
while all are taken. signoff runs up to eight jobs at once and several
benches start independent runs side by side, so the pool keeps the machine
at one ngspice process a core.

The two circuit faults run one point each. `band_weight` is aimed at
`band_overlap_typical` and `fine_polarity` at `lock_time_typical`, project
rows with the specification's limits at tt, 125 °C and wire scale 1 (the
`dco` bench) and at tt and wire scale 1 (the `model` bench). The rows that
they stand for, `band_overlap` and `lock_time`, are still judged at every
corner and point. `gear_stuck` now gives the tracking gear's code as 0, and
the logic bench run on a patched copy by hand failed 14 cases.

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
