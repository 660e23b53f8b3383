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
       └───^───┘          │ loop filter (built), │              └──┬──┘
           │ fdiv         │ sequencer, counter,  │                 │ 6 GHz
       ┌───┴──────┐ fcnt  │ lock detect, regs    │              ┌──v──┐
       │ tspc_div ├──────>│ (not built yet)      │              │ c2d │
       └───^──────┘       └──────────┬───────────┘              └──┬──┘
           │ I/Ib                    │ trim                        │ ckp/ckn
           │              ┌──────────v─────────────────────────────v──┐
           └──────────────┤ cml_div   latch A (I/Ib)   latch B (Q/Qb) │<── vbn ── bias
                          └─────┬──────────┬──────────┬──────────┬────┘
                             cml_buf    cml_buf    cml_buf    cml_buf
                             lane 0     lane 1     lane 2     lane 3
```

This is the first cut of the whole loop. Every block exists as transistors and
the loop locks in ngspice at the typical corner with the loop filter RTL acting
in the run. The blocks are not yet tuned for the specification's rows, and the
model, the rest of the logic and most sign-off benches are still to come; each
of them stands in `signoff/pending` with its reason.

## Results

| Figure | tt | Source |
| --- | --- | --- |
| closed loop reaches and holds lock (`lock.locked`) | 1 | transistors, `lock` bench |
| settling time after a +2-code step and a 20 ps start error (`lock.settle_ns`) | 176 ns | transistors, `lock` bench |
| peak phase error in that run (`lock.peak_error_ps`) | 25.0 ps | transistors, `lock` bench |
| CPU time of the closed-loop run, one core (`lock.cpu_s`) | 1132 s run by hand, 1460 s in the CI sign-off run | `lock` bench |

The figures come from the `lock` bench at tt, run by hand on this revision
(`python3 benches/lock/lock.py` with the corner's header). It started at band
36 and fine code 275, 0.95 MHz fast. Its closed-loop run stalled twice and
finished on the second rerun, with a step cap 6% lower, so the divider edge
that the open-loop run had placed 20 ps ahead started 23.4 ps ahead. The bench
finds the band and fine code of 6.0 GHz by a short sweep of the whole deck
with the logic held, checks the start code on a longer run, and starts the
tracking gear 2 codes fast with the divider edge ahead of the reference, so
that the frequency step drives the error further out. Lock is declared only
when the error stays within ±10 ps for at least 64 reference cycles to the end
of the run, with decisions of both signs there, and `fcnt` gives 6 edges in
every reference cycle. The tt run held 65 cycles. The sign-off run of CI, with
the three corners at once, gave the same figures to the digit, but 1460 s of
CPU, over the 20-minute ceiling, where the run by hand took 1132 s. At ss the
same sign-off run locked in 76 ns with a peak error of 20.1 ps.

![lock transient at tt](doc/plots/lock_tt.png)

The plot is made by `benches/lock/plot.py` from the `cycles.csv` of that run.
The first-cut block figures, each with the bench that made it, are in the
datasheet (`doc/datasheet.rst`).

The kit's BSIM-CMG cards stall ngspice's time step now and then in this
design (see `doc/failures.rst`). The `lock` bench reruns a stalled run with
the step cap 3%, 6% and 9% lower and prints how many reruns it needed.

## Sign-off

The project needs `signoff`, its sign-off tool, installed on the machine
(`signoff help`). It runs the benches at the typical, slow and fast corners and
holds each figure to the specification's limits, which are copied unchanged in
`signoff/pll.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list `signoff/pending`,
which CI prints.

| Command | What it does |
| --- | --- |
| `make test` | the project's tests (pytest: measurement code, loop filter testbench, lint and synthesis) |
| `make lock CORNER=tt` | the closed-loop `lock` bench at one corner (`signoff sim`) |
| `make logic` | the loop filter's Icarus testbenches |
| `make blocks CORNER=tt` | the block benches (`dco`, `bias`, `cml_buf`, `cml_div`, `tspc_div`, `bbpd` one at a time) in `build/run` |
| `make signoff` | `signoff run signoff/pll.toml`, every check at every corner |

The test command is `make test`. `.ci/run` installs the Python packages of
`requirements.txt`, runs `make test` and then `signoff run signoff/pll.toml`,
and fails unless the verdict is PASS or OPEN.

## Layout

| Folder | Contents |
| --- | --- |
| `blocks/` | one subcircuit a file: `bias`, `dco`, `c2d`, `cml_div`, `cml_buf`, `tspc_div`, `bbpd`, and the analog top `pll_top` |
| `benches/` | block benches, the `lock` bench, the behavioural oscillator and dividers for the fallback settling run |
| `rtl/` | the loop filter |
| `tb/` | Icarus testbenches and the d_cosim wrapper of the lock run |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml`, and `pending` |
| `doc/` | datasheet, design review, design failures |
| `tests/` | pytest |

The tools are those of the machine: ngspice 45 with OSDI and d_cosim, Icarus
Verilog, Verilator, Yosys with `read_slang`, and the ASAP7 kit under
`$PDK_ROOT`.
