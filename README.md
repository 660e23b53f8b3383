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
tracking gear, locks at the typical and slow corners; at the fast corner
and -40 °C its sweep stops on a stalled time step. Every open item stands
in `signoff/pending` with its reason.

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
at tt and ss (`signoff sim signoff/pll.toml lock --corner C` with this
revision's decks). At tt it settles into the ±10 ps window 128 ns after the
start, with a peak error of 21.6 ps, and holds 77 cycles of the 64 needed;
at ss it settles in 116 ns with a peak of 21.2 ps and holds
80 cycles. Both margins are short of the 32 spare cycles that the
design review asks for. At ff and -40 °C the bench's oscillator sweep stops
on a time step too small just after a reference edge, so the loop is not
run there. The tt closed-loop run took 1740 s of CPU after an attempt that
stalled at 147 ns, and the tt bench took 2770 s of wall.

![lock at tt](doc/plots/lock_tt.png)

![tuning at tt](doc/plots/tuning_tt.png)

The tuning plots (`doc/plots/tuning_*.png`) are drawn by
`benches/model/plot.py` from the model bench's parameter files. The block
figures, the logic's ports and registers and each figure's run are in the
datasheet (`doc/datasheet.rst`).

The kit's BSIM-CMG cards stall ngspice's time step now and then in this
design, just after a reference edge while the detector's latch regenerates
(see `doc/failures.rst`). The `lock` bench reruns a stalled run with the
step cap 3%, 6% and 9% lower and prints how many reruns it needed.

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

The clean-clone run of `.ci/run` on commit 57482c1, with an empty HOME on
8 cores, took 63 min 38 s of wall and 207 min of CPU and ended SIGNOFF OPEN,
with both planted faults caught. The tests took 24 s. In the sign-off, the
`lock` bench took 2511 s of wall at tt (615 s of CPU for the sweeps and
open-loop runs, an attempt that stalled, then 1434 s for the closed-loop
run that finished), 1635 s at ss (520 s and 1107 s), and 6 minutes at ff
until its sweep stopped. The six `model` runs ran at once in about 12
minutes each (600 to 674 s of CPU for the block measurements, 8 to 10 s for
the model). The `logic` bench takes 55 s and the `reset` bench 1 s when run
alone. The fault runs took 1280 s, nearly all of it the `fine_polarity`
reruns of the `model` bench. Two parts push the run past the 30 minutes
aimed at: the `lock` bench at tt, whose 108-cycle closed-loop run on
transistors takes 24 minutes of CPU by itself and is rerun when its time
step stalls, and the `fine_polarity` fault, which repeats the model bench's
block measurements after the benches finish.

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
