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
every corner, also with every noise input halved or doubled. After each gain
count the servo runs six fast gears at four times its dither, which bring
β within 15% of its end value a few microseconds after lock. The DCO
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

Figures come from the clean-clone CI run of commit 749eef1 (`signoff run`),
each bench on transistors at the corner and the wire scale, with source and
drain junctions on every device, and the model on block parameters measured
the same way. Each cell gives wire scale 1 / wire scale 2, and the worst of
-40 and 125 °C for the DCO. Jitter is an estimate from device noise and
simulated sensitivities.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| DCO lowest frequency, worst of -40 and 125 °C, GHz | at most 5.0 | 2.966 / 2.966 | 1.943 / 1.943 | 4.506 / 4.506 |
| DCO highest frequency, worst of -40 and 125 °C, GHz | at least 7.0 | 11.45 / 10.41 | 8.98 / 7.98 | 14.13 / 13.16 |
| smallest band overlap in 5 to 7 GHz, % of a step | at least 0 | 305 / 324 | 190 / 203 | 565 / 554 |
| lane spacing error, worst of 16 seeds, ps | at most 3.0 | 2.32 / 2.32 | 2.67 / 2.70 | 2.03 / 2.29 |
| lane swing spread, worst of 16 seeds, % | at most 10 | 0.35 / 0.27 | 0.78 / 0.79 | 0.40 / 0.22 |
| power, mW | at most 20 | 5.39 / 5.39 | – / – | – / – |
| tracking bandwidth, MHz | 5 to 10 | 7.84 / 7.55 | 7.43 / 7.74 | 7.65 / 7.61 |
| jitter peaking, dB | at most 1.0 | 0.83 / 0.66 | 0.79 / 0.84 | 0.73 / 0.69 |
| lock time from reset, worst of 200 runs, µs | at most 4.0 | 3.78 / 3.79 | 3.78 / 3.78 | 3.76 / 3.76 |
| random jitter 10 kHz to 100 MHz, ps (estimate) | at most 4.0 | – / – | 1.06 / 1.01 | – / – |
| cycle slips in the -40 to 125 °C ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| largest phase error with `lock` high in the ramp, ps (project row) | at most 10 | 9.2 / 11.2 | 11.6 / 12.5 | 8.5 / 12.8 |
| servo settling from `lock`, µs (project row) | at most 20 | 3.6 / 1.5 | 3.6 / 3.6 | 0.0 / 0.0 |
| smallest fine step, mean steps | at least 0.25 | 0.91 / 0.93 | 0.95 / 0.98 | 0.91 / 0.91 |
| reference spur, dBc (stretch) | at most -35 | -161 / -169 | -174 / -164 | -172 / -174 |

Every row above is met but the ramp's phase error, which is pending. The
bandwidth and peaking come from the jitter transfer summed over 8 seeds,
with the gain servo settled from the counted gain (datasheet, Loop model).
With every noise input halved or doubled the bandwidth stayed within 7.1 to
7.9 MHz and the peaking under 1 dB at every corner, and the servo settled
within 20 µs of lock in 10 of those 12 runs (`make model-noise` at commit
749eef1 on the block parameters of the clean-clone CI run of commit
94603ef). The DCO rows moved with the band bank's change (binary plates
trimmed so that a carry steps as one unit, fixed load 48 to 10 fF a node):
the top of the range at ss, 125 °C and wire scale 2 is 7.98 GHz, 14% over
the limit, and the bottom at ff and -40 °C 4.51 GHz. The logic bench passes
22 of 22 cases with 0 failures, and the reset bench gives 0 unknown outputs
after reset. The logic goes through the stock OpenROAD flow on asap7 with 0
routing violations and 63.8 ps (slow) and 18.5 ps (fast) of worst slack
(datasheet, Logic implementation). The `dco` bench also gives the DCO's supply pushing
at the code nearest 6 GHz, 7.5 to 12.7 MHz/mV over the corners and
temperature ends (datasheet, DCO), for the coming regulator.

Drift moves run gear 2 with a band step learned before lock and at every
move, carries now step as one unit on transistors, and the model's table
measures every band that the ramp visits. The largest phase error while
`lock` is high in the -40 to 125 °C ramp is 8.5 to 12.8 ps
(`model.ramp_peak_error_ps`, 7.7 to 24.6 ps before the servo's settled gear
and 117 to 137 ps before the repairs) against the 10 ps lock window, so that
row stays pending after five recorded attempts
(design failures, Drift moves disturbed the lanes while lock was high).
With its step right to 2 to 3%, a move still peaks at 8 to 14 ps at ss,
because gear 2's proportional step swings the phase by several ps a cycle.

The `lock` bench runs the two-run form in CI, since the whole settling on
transistors takes 41 to 54 minutes of CPU a corner. In the clean-clone CI
run of commit 749eef1 (the same figures as that of commit 94603ef) both runs use the β and α that the logic counts on the
bench's own fine law (66, 56 and 74 in 1/256 of a code at tt, ss and ff,
servo held), and start from zero phase error 0.70 MHz below, 0.73 MHz above
and 0.80 MHz below 6 GHz (4.0, 4.25 and 4.5 proportional steps). The
settling run (behavioural oscillator and dividers, transistor detector)
peaks at 12.9, 17.2 and 23.4 ps after the start cycle, settles into the
±10 ps window in 348, 452 and 1000 ns, and holds 55, 62 and 96 cycles beyond
the 64 needed. The ten cycles on transistors give six `fcnt` edges in every
cycle, stay within 0.22, 0.56 and 0.50 ps of the settling run, take no
decision against the error's sign beyond 3 ps, and move the code against the
step by 0.25, 0.04 and 0.37 codes. The model from the same start settles
within 1.8% and peaks within 1.7% of the settling run (limits 20%), and
follows the transistor cycles within 0.08, 0.42 and 0.21 ps rms. With every
block on transistors for the whole settling (`make lock-full`, run by CI on
commit f594bcb at the earlier fixed gain of 2 codes and a 20 ps start), the
loop settled in 100, 84 and 108 ns.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files at wire
scale 1, and the lock plot by `benches/lock/plot.py` from the lock bench's
`cycles.csv` at tt, both from the clean-clone CI run of commit 94603ef; the
phase noise plot by `benches/noise/plot.py` from that of commit 32dd58b, and
the routed logic (`doc/plots/logic_layout.png`) by
`benches/flow/plot_layout.py` from the flow's GDS. The block figures, the
logic's ports and registers and each figure's run are in the datasheet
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
| `make balance` | the divider's systematic spacing and worst seed with equal latches and with the sized ones at tt, ss and ff, outside CI |
| `make headroom` | the divider's and lanes' tail and latch saturation margins at the sign-off corners and the crossings, outside CI |
| `make junctions` | the junction geometry on every netlist, and its capacitance on one device |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

## CI time and CPU

`time bash .ci/run` on a clean clone of commit 749eef1, with an empty HOME
and a copy of the shared documents beside it, on 8 cores, took 41 min 16 s
of wall and 220.7 minutes of CPU (218.8 user and 1.9 system), 3.68
CPU-hours, and ended SIGNOFF OPEN with 25 of the 26 specification items
met, the ramp's phase error on `signoff/pending`, and the four planted
faults caught (326 s of wall). The tests gave 1007 passed and 1 expected
failure in 54 s, and the benches took 2093 s of wall. That is over the aim
of 30 minutes and 3 CPU-hours: on a machine of 2 cores the run would take
about its CPU time divided by two, 110 minutes, inside the 120 minutes after
which a landing is refused but with little to spare (pending `ci_budget`).
The run of commit 94603ef took 42 min 34 s and 4.09 CPU-hours on the same
machine. The `dco` and `phases` jobs took 25 to 45% less CPU than in that
run with the same figures; the cause was not looked into, so a job's CPU can
move by that much between runs here. The flow took 14% more for the servo's
larger logic.

CPU of each job, from the benches' own figures in the run's logs (lock: dco
points, held run, settling run, transistor check and block runs):

- `dco` tt at -40 / 125 °C, wire scale 1: 103 / 85 s; wire scale 2: 105 / 86 s
- `dco` ss at -40 / 125 °C, wire scale 1: 69 / 63 s; wire scale 2: 71 / 69 s
- `dco` ff at -40 / 125 °C, wire scale 1: 157 / 132 s; wire scale 2: 160 / 133 s
- `phases` tt, wire scale 1 / 2: 232 / 223 s (search 33 / 33)
- `phases` ss, wire scale 1 / 2: 222 / 216 s (search 36 / 31)
- `phases` ff, wire scale 1 / 2: 264 / 264 s (search 42 / 40)
- `model` tt, wire scale 1: 709 s (blocks 570, noise 113, model 26)
- `model` tt, wire scale 2: 705 s (blocks 556, noise 123, model 27)
- `model` ss, wire scale 1: 593 s (blocks 454, noise 113, model 26)
- `model` ss, wire scale 2: 589 s (blocks 445, noise 118, model 26)
- `model` ff, wire scale 1: 696 s (blocks 558, noise 113, model 25)
- `model` ff, wire scale 2: 689 s (blocks 550, noise 113, model 25)
- `lock` tt: 801 s (points 113, held 135, settling 199, check 265, blocks 82)
- `lock` ss: 820 s (points 110, held 131, settling 231, check 258, blocks 83)
- `lock` ff: 1050 s (points 108, held 150, settling 400, check 299, blocks 86)
- `power` tt, wire scale 1: 206 s (search 50, run 145)
- `power` tt, wire scale 2: 2225 s, of which 2021 s built the routed logic
  for both power jobs and the `flow` bench
- `flow`: 0.1 s, reading that result (1154 s of wall for the flow)
- `logic`: 206 s (22 cases in Icarus)
- `reset`: not printed (one Icarus run)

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
corner and point. In the run of commit 749eef1 `band_weight` gave an overlap
of -100%, `fine_polarity` a lock time at the 10 µs horizon, `gear_stuck` 15
failed logic-bench cases, and `sdc_units` (clock periods in ns) a slow slack
of -2.97 ns, where the flow bench stops after synthesis.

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
