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
The closed loop on transistors, with the loop filter's RTL in the
tracking gear, locks at the typical, slow and fast corners, and the model
run from the same start settles within a cycle of it. Every open item
stands in `signoff/pending` with its reason.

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

On transistors, the whole deck with the loop filter's RTL in d_cosim locks
at tt, ss and ff (the `lock` bench in the clean-clone CI run of commit
f594bcb). Started 1 MHz above 6 GHz with a 20 ps phase error, it settles
into the ±10 ps window in 100, 84 and 108 ns with peak errors of
20.3, 20.4 and 20.4 ps, and holds 38, 39 and 40 cycles beyond the 64
needed. The model, run by the same bench from the same start on block
figures that the bench measures itself, settles 4%, 0% and 0% away from
the transistors and peaks 0.0%, 0.2% and 0.1% away (limits 20%). The
closed-loop runs take 2596 to 3211 s of CPU, over the architecture's 20
minutes of one core.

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
| `make lock CORNER=tt` | the closed-loop `lock` bench at one corner (`signoff sim`) |
| `make model CORNER=tt` | the `model` bench at one corner, both wire scales (`signoff sim`) |
| `make logic-bench` | the self-checking logic bench around the model, in Icarus |
| `make reset` | the logic's reset bench in Icarus |
| `make logic` | the loop filter's Icarus testbenches |
| `make blocks CORNER=tt` | the block benches (`dco`, `bias`, `cml_buf`, `cml_div`, `tspc_div`, `bbpd` one at a time) in `build/run` |
| `make fine-bank CORNER=tt` | the fine bank's steps across every 32-code and low-bit boundary at -40 and 125 °C |
| `make tspc-chain` | the feedback divider from the real `cml_div` at ss and -40 °C with the I swing cut |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

The clean-clone run of `.ci/run` on commit f594bcb, with an empty HOME on
8 cores, took 127 min 25 s of wall and ended SIGNOFF OPEN, with 10 of the 22
specification rows met, everything else on `signoff/pending`, and both
planted faults caught; its total CPU was not recorded. The tests took 25 s.
In the sign-off the benches took 5424 s. The `lock` bench took 3736 s of
wall at tt (1034 s of CPU for the sweeps and open-loop runs, 87 s for the
block runs of its model, 2596 s for the closed-loop run), 3803 s at ss
(1251, 83 and 2448 s) and 4310 s at ff (999, 85 and 3211 s), with no rerun.
The six `model` runs ran at once beside them, with 1084 to 1259 s of CPU
each for the block measurements and 8 to 13 s for the model. The `logic`
bench takes 55 s and the `reset` bench 1 s when run alone. The fault runs
took 2192 s after the benches, nearly all of it the `fine_polarity` reruns
of the `model` bench. Two parts push the run past the 30 minutes aimed at:
the `lock` bench, whose closed-loop runs on transistors of 123 to 130
reference cycles take 41 to 54 minutes of CPU each at a step cap of 100
points a DCO cycle, which the stalls at ff need, and the `fine_polarity`
fault, which repeats the model bench's block measurements after the
benches finish.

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
