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
geared acquisition, tracking with a sigma-delta fine code, drift tracking
across bands, lock and loss-of-lock detection, and a register block. An
edge-by-edge loop model in Python takes the blocks' figures from transistor
runs at each corner and runs the same logic through a bit-exact twin. The
loop locks in the model at every corner and both wire scales. With its
noise estimated from device noise and simulated sensitivities, the random
jitter at the slow corner is within the specification, but the tracking
bandwidth falls to about 2 MHz, below the specification's 5 MHz. The DCO
covers 5.0 to 7.0 GHz with overlapping bands at every corner, temperature
end and wire scale, and the power at the typical corner is a quarter of the
limit. Over 16 mismatch seeds the lane spacing and the lane swings are
within the specification at every corner and both wire scales, after the
bias core and the converter were re-sized against threshold mismatch.
Every device is still simulated without source and drain junction
capacitance, which the kit's cards leave at zero.
The closed loop, with the loop filter's RTL in the tracking gear, locks at
the typical, slow and fast corners in the specification's two-run form
(a settling run with the behavioural oscillator and dividers fitted at the
corner and the detector on transistors, and ten reference cycles with every
block on transistors), and, on the blocks of commit f594bcb, before the bias and
converter were re-sized, also with the whole settling on transistors.
The model run from the same start settles within a cycle of both. Every
open item stands in `signoff/pending` with its reason.

## Results

Figures come from the clean-clone CI run of commit cb9ec88 (`signoff run`),
each bench on transistors at the corner and the wire scale, and the model on
block parameters measured the same way. Each cell gives wire scale 1 / wire
scale 2, and the worst of -40 and 125 °C for the DCO. Jitter is an estimate
from device noise and simulated sensitivities. No device carries junction
capacitance (see `signoff/pending`).

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| DCO lowest frequency, worst of -40 and 125 °C, GHz | at most 5.0 | 2.744 / 2.744 | 1.788 / 1.787 | 4.212 / 4.211 |
| DCO highest frequency, worst of -40 and 125 °C, GHz | at least 7.0 | 10.39 / 10.30 | 7.72 / 7.64 | 13.51 / 13.41 |
| smallest band overlap in 5 to 7 GHz, % of a step | at least 0 | 202 / 152 | 115 / 81 | 367 / 286 |
| lane spacing error, worst of 16 seeds, ps | at most 3.0 | 2.01 / 2.01 | 2.37 / 2.41 | 1.74 / 1.84 |
| lane swing spread, worst of 16 seeds, % | at most 10 | 0.39 / 0.30 | 0.59 / 0.64 | 0.40 / 0.22 |
| power, mW | at most 20 | 5.00 / 5.01 | – / – | – / – |
| tracking bandwidth, MHz | 5 to 10 | **2.42** / **2.35** | **2.01** / **1.92** | **2.12** / **4.29** |
| jitter peaking, dB | at most 1.0 | 0.86 / 0.38 | **2.57** / **4.06** | **2.41** / 0.97 |
| lock time from reset, worst of 200 runs, µs | at most 4.0 | 2.94 / 2.90 | 2.98 / 3.01 | 2.89 / 2.88 |
| random jitter 10 kHz to 100 MHz, ps (estimate) | at most 4.0 | – / – | 1.65 / 1.65 | – / – |
| cycle slips in the -40 to 125 °C ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| smallest fine step, mean steps | at least 0.25 | 0.84 / 0.81 | 0.61 / 0.64 | 0.87 / 0.89 |
| reference spur, dBc (stretch) | at most -35 | -176 / -182 | -166 / -189 | -173 / -186 |

Misses are in bold. The logic bench (`signoff sim signoff/pll.toml logic`)
passes 18 of 18 cases with 0 failures, and the reset bench gives 0 unknown
outputs after reset.

The `lock` bench runs the two-run form in CI, since the whole settling on
transistors takes 41 to 54 minutes of CPU a corner. In the clean-clone CI
run of commit cb9ec88, started 1 MHz above 6 GHz with a 20 ps phase error,
the settling run (behavioural oscillator and dividers, transistor detector)
settles into the ±10 ps window in 96, 84 and 108 ns at tt, ss and ff, with
peak errors of 20.5, 20.4 and 20.5 ps, and holds 41, 39 and 40 cycles
beyond the 64 needed. The ten cycles on transistors from the same start
give six `fcnt` edges in every cycle and move the code down by about 2
codes at every corner, and their phase error stays within 0.21 ps of the
settling run's; they take 309 to 348 s of CPU. The model, run by the same
bench from the same start, settles within 4.2% of the settling run and
peaks within 0.05% (limits 20%). With every block on transistors for the
whole settling (`make lock-full`, run by CI on commit f594bcb, on the blocks
before the bias and converter were re-sized), the loop settled in 100, 84
and 108 ns with peaks of 20.3, 20.4 and 20.4 ps.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files at wire
scale 1 in the clean-clone CI run of commit cb9ec88, and the lock plot by
`benches/lock/plot.py` from that run's `cycles.csv` at tt. The block
figures, the logic's ports and registers and each figure's run are in the
datasheet (`doc/datasheet.rst`).

With a step cap of 50 points a DCO cycle, the kit's BSIM-CMG cards
stalled ngspice's time step just after a reference edge at ff and -40 °C,
and a scratch copy of the cards without the gate tunnelling current ran
clean (see `doc/failures.rst`). Every deck that runs the oscillator now caps
the step at 100 points a 6 GHz cycle, about 1.4 times the CPU. The `lock`
bench would still rerun a stalled run with the step cap 3%, 6% and 9% lower,
and prints how many reruns it needed.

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
| `make junctions` | the junction capacitance check on one device |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

The clean-clone run of `.ci/run` on commit cb9ec88, with an empty HOME on
8 cores, took 6468 s (107 min 48 s) of wall and ended SIGNOFF OPEN, with 17
of the 22 specification items met, everything else on `signoff/pending`, and
the three planted faults (`fine_polarity`, `band_weight`, `gear_stuck`)
caught. The tests gave 615 passed and 1 expected failure. The benches took
3525 s and the fault runs 2898 s; in the last 25 minutes of the fault runs
four runs by hand (three `lock`, one `model`) shared the cores, so that
figure is high. CPU of one job: `dco` 511 to 670 s, `phases` 568 to 724 s,
`power` 219 to 228 s, `model` 687 to 848 s for the blocks and 374 to 404 s
for the noise runs, and the `lock` check on transistors 309 to 348 s with
364 to 389 s for its settling run and 1041 to 1298 s for its sweeps and
open-loop runs. The `lock` jobs start last, about 32 minutes in, and run
22 to 26 minutes of wall, so they end the benches' part.

The commits after cb9ec88 change how runs are spread over the cores, not
what they compute: the `lock` bench's band search takes three probes a round
side by side (four rounds of whole-deck runs where bisection took seven),
the `model` bench runs its band grids at the other temperatures side by side,
and the `dco` bench runs four sweeps at once. Runs by hand of the `lock`
bench at tt, ss and ff, of the `model` bench at tt and wire scale 1, and of
the `dco` bench at tt, 125 °C and wire scale 1 gave every figure equal to the
CI run's, CPU and wall aside. The whole CI was not run
again on them.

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
