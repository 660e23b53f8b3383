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
loop locks in the model at every corner and both wire scales, but its
tracking bandwidth and peaking miss the specification at the slow corner.
The closed loop, with the loop filter's RTL in the tracking gear, locks at
the typical, slow and fast corners in the specification's two-run form
(a settling run with the behavioural oscillator and dividers fitted at the
corner and the detector on transistors, and ten reference cycles with every
block on transistors), and also with the whole settling on transistors.
The model run from the same start settles within a cycle of both. Every
open item stands in `signoff/pending` with its reason.

## Results

Model figures come from the `model` bench (`signoff sim signoff/pll.toml
model --corner C`) on this revision, with block parameters measured on
transistors at the corner and the wire scale. Each cell gives wire scale 1 /
wire scale 2.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| tracking bandwidth, MHz | 5 to 10 | 7.76 / 7.76 | **2.26 / 4.45** | 9.55 / 7.04 |
| jitter peaking, dB | at most 1.0 | 0.18 / 0.15 | **2.44** / 0.92 | 0.48 / 0.61 |
| lock time from reset, worst of 200 runs, µs | at most 4.0 | 2.91 / 2.94 | 3.03 / 3.00 | 2.92 / 2.92 |
| cycle slips in the -40 to 125 °C ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| smallest fine step, mean steps | at least 0.25 | 0.86 / 0.87 | 0.87 / 0.85 | 0.69 / 0.89 |
| reference spur, dBc (stretch) | at most -35 | -182 / -196 | -183 / -173 | -178 / -163 |

Misses are in bold. The logic bench (`signoff sim signoff/pll.toml logic`)
passes 18 of 18 cases with 0 failures, and the reset bench gives 0 unknown
outputs after reset. The random-jitter estimate, the phase spacing, the
oscillator's range over corners and the power are not measured yet.

The `lock` bench runs the two-run form in CI, since the whole settling on
transistors takes 41 to 54 minutes of CPU a corner. In the clean-clone CI
run of commit 458d444, started 1 MHz above 6 GHz with a 20 ps phase error,
the settling run (behavioural oscillator and dividers, transistor detector)
settles into the ±10 ps window in 96, 84 and 108 ns at tt, ss and ff, with
peak errors of 20.5, 20.4 and 20.4 ps, and holds 39, 39 and 40 cycles
beyond the 64 needed. The ten cycles on transistors from the same start
give six `fcnt` edges in every cycle and move the code down by about 2
codes at every corner, and their phase error stays within 0.18 ps of the
settling run's; they take 254 to 280 s of CPU. The model, run by the same
bench from the same start, settles within 0.0% of the settling run and
peaks within 0.04% (limits 20%). With every block on transistors for the
whole settling (`make lock-full`, run by CI on commit f594bcb), the loop
settled in 100, 84 and 108 ns with peaks of 20.3, 20.4 and 20.4 ps.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files. The block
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
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

The clean-clone run of `.ci/run` on commit 458d444, with an empty HOME on
8 cores, took 54 min 56 s of wall and ended SIGNOFF OPEN, with 10 of the 22
specification rows met, everything else on `signoff/pending`, and both
planted faults caught; its total CPU was not recorded. The tests took 29 s.
In the sign-off the benches took 2020 s. signoff runs eight jobs at once in
the order of the specification's rows, so the six `model` runs and the
`lock` runs at tt and ss started together and the ff `lock` run started
when the first `model` run ended, 17 minutes in. The `model` runs took 1004
to 1140 s of wall each, with 1031 to 1149 s of CPU for the block
measurements and 8 s for the model. The `lock` bench took 1428 s of wall
at tt (953 s of CPU for the sweeps, open-loop runs and held behavioural
run, 81 s for the block runs of its model, 287 s for the settling run and
254 s for the check on transistors), 1632 s at ss (1142, 79, 289 and 258 s)
and 1015 s at ff (929, 78, 295 and 280 s), with no rerun. The `logic`
bench takes 55 s and the `reset` bench 1 s when run alone. The fault runs
took 1245 s after the benches, nearly all of it the `fine_polarity` reruns
of the `model` bench, four at a time. The run is past the 30 minutes aimed
at because the `model` bench's oscillator runs (about 1100 s of CPU at
each corner and wire scale) come twice, in the benches and in the fault.
The earlier run on commit f594bcb, with the whole settling on transistors
in the `lock` bench, took 127 min 25 s (see `doc/failures.rst`).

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
