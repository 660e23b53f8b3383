import functools
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402
from model.filter import SERVO_GAIN_SHIFT  # noqa: E402
from model.logic import LogicTwin, band_step_guess, frequency_preset, tracking_gains  # noqa: E402

SOURCES = [
    ROOT / "tb" / "twin" / "tb_twin.sv",
    *(ROOT / "rtl" / name for name in (
        "pll_pkg.sv", "loop_filter.sv", "freq_counter.sv", "registers.sv", "sequencer.sv", "pll_logic.sv",
    )),
]

PRESET_BENCH = ROOT / "tb" / "twin" / "tb_preset.sv"

PERIOD_PS = 4000
RESTART_PS = 300
EARLIEST_PS = 20
LATEST_PS = 3800
SPACING_PS = 120
COLUMNS = "cycle band fine dco_en div_rstb lock cal_fail trim rdata state lol gear count".split()

# once locked, decisions that alternate whatever the phase, so that the
# integrator stays put: with no offset the phase holds, and with a small
# period step it walks by less than one count a window
HOLD_START = 1180
SLIP_START = 1180
SLIP_STEP_PS = 0.12
SERVO_FREEZE = 4300
SERVO_WRITE_DELAY = 5

# a stand-in whose band 39 meets 6 GHz at fine 224
CARRY_PS = 0.5
CARRY_BASE_PS = 121.46
UNIT_STEP_CODES = 100
CARRY_STEP_CODES = 145
# the same with carries 4.5% larger than a unit step, which the step follows
CARRY_NEAR_PS = 0.05
CARRY_NEAR_BASE_PS = 123.26
CARRY_NEAR_STEP_CODES = 105

# BAND_STEP written on every cycle around the load of the guess
GUESS_WRITES = 3
WRITTEN_STEP = 300

CTRL_ENABLE = 1
CTRL_MANUAL = 2
CTRL_HOLD = 4


class Oscillator:
    """Stand-in ring: period linear in band and fine, plus a drift and a step, and an extra
    carry_ps at every carry into the band bank's binary cells (band 7 to 8, 15 to 16, ...)."""

    def __init__(self, base_ps=120.0, band_ps=1.1, fine_ps=1.1 / 168, ramp_ps=0.0, ramp_start=0,
                 step_ps=0.0, step_at=None, carry_ps=0.0):
        self.base_ps = base_ps
        self.band_ps = band_ps
        self.carry_ps = carry_ps
        self.fine_ps = fine_ps
        self.ramp_ps = ramp_ps
        self.ramp_start = ramp_start
        self.step_ps = step_ps
        self.step_at = step_at

    def period(self, band, fine, cycle):
        period = self.base_ps + self.band_ps * band + self.carry_ps * (band >> 3) - self.fine_ps * (fine - 256)
        period += self.ramp_ps * max(cycle - self.ramp_start, 0)
        if self.step_at is not None and cycle >= self.step_at:
            period += self.step_ps
        return period


def spaced(times):
    """Round fcnt edge times into the window the testbench accepts, keeping their order."""
    placed = [min(max(int(round(time)), EARLIEST_PS), LATEST_PS) for time in times]
    for i in range(1, len(placed)):
        placed[i] = max(placed[i], placed[i - 1] + SPACING_PS)
    for i in range(len(placed) - 1, -1, -1):
        upper = LATEST_PS if i == len(placed) - 1 else placed[i + 1] - SPACING_PS
        placed[i] = min(placed[i], upper)
    assert not placed or placed[0] >= EARLIEST_PS, times
    return placed


def closed_loop(oscillator, cycles, schedule, detector=None):
    """Run the twin against the stand-in and return the stimulus lines and the expected outputs.

    Line k is the reference cycle that ends on twin edge k, played with the codes
    the twin presented after edge k - 1.
    """
    twin = LogicTwin()
    out = twin.outputs()
    theta = 0.0
    running = False
    totals = []
    lines = []
    expected = []

    for k in range(cycles):
        times = []
        early = 0
        if out.dco_en and out.div_rstb:
            period = oscillator.period(out.band, out.fine, k)
            if not running:
                theta = -RESTART_PS / period
                running = True
            edge = math.floor(theta / 4) + 1
            while (4 * edge - theta) * period < PERIOD_PS:
                times.append((4 * edge - theta) * period)
                edge += 1
            theta += PERIOD_PS / period
            early = int(theta % 24 < 12)
        else:
            running = False
        if detector is not None:
            early = detector(k, early)
        times = spaced(times)
        totals.append((totals[-1] if totals else 0) + len(times))

        write = schedule(k, twin)
        if write is None:
            we, address, data = 0, k % 16, 0
        else:
            we, (address, data) = 1, write
        rdata = twin.read(address)
        if we:
            twin.write(address, data)
        count_ref = totals[k - 2] % 4096 if k >= 2 else 0
        out = twin.edge(early, count_ref)

        lines.append(f"{early} {we} {address} {data} {len(times)} " + " ".join(map(str, times)))
        expected.append((k, out.band, out.fine, out.dco_en, out.div_rstb, out.lock, out.cal_fail,
                         twin.trim, rdata, out.state, out.lol, out.gear, out.count))
    return lines, expected


def once(condition, address, data, delay=0):
    """A schedule entry that writes once, delay cycles after the twin first meets condition."""
    seen = {}

    def entry(k, twin):
        if "at" not in seen and condition(k, twin):
            seen["at"] = k + delay
        if seen.get("at") == k:
            seen["at"] = -1
            return logic.ADDRESSES[address] if isinstance(address, str) else address, data
        return None

    return entry


def at_cycle(cycle):
    return lambda k, twin: k == cycle


def in_state(state, after=0):
    return lambda k, twin: twin.state == state and k >= after


def combine(*entries):
    def schedule(k, twin):
        for entry in entries:
            write = entry(k, twin)
            if write is not None:
                return write
        return None

    return schedule


def enable():
    return once(at_cycle(3), "CTRL", CTRL_ENABLE)


def stuck(start, end, value, otherwise=None):
    """A detector held at one decision over a span of cycles."""
    def detector(k, early):
        if start <= k < end:
            return value
        return early if otherwise is None else otherwise(k, early)

    return detector


def alternating(start):
    """Decisions that change every cycle from the start on."""
    def detector(k, early):
        return early if k < start else k % 2

    return detector


def around_guess_load(k, twin):
    """BAND_STEP written on the cycles up to the GAIN to ACQUIRE load, and after it with the value
    the register holds, so that every one of these cycles reads the register back."""
    if twin.state == logic.GAIN and twin.trial == 2 and twin.timer >= logic.C["DIVIDE_CYCLES"] - 1 - GUESS_WRITES:
        return logic.ADDRESSES["BAND_STEP"], WRITTEN_STEP
    if twin.state == logic.ACQUIRE and twin.pulling and twin.timer < GUESS_WRITES and not twin.returning:
        return logic.ADDRESSES["BAND_STEP"], twin.read("BAND_STEP")
    return None


def scenarios():
    return {
        # the write entries keep state, so every run builds its own
        "lock": dict(
            oscillator=Oscillator(),
            cycles=1600,
            schedule=combine(
                once(at_cycle(1), "TRIM", 0x5A3),
                once(at_cycle(2), "STATUS", 0xFFFF),
                enable(),
                once(at_cycle(5), "TRACK_GEAR", 0x07),
                once(at_cycle(6), 13, 0xFFFF),
                once(in_state(logic.LOCKED), "TRACK_GEAR", 0x06, delay=20),
                once(in_state(logic.LOCKED), "FINE", 0x0000, delay=30),
            ),
        ),
        "guess_load": dict(
            oscillator=Oscillator(),
            cycles=1000,
            schedule=combine(enable(), around_guess_load),
        ),
        "drift_and_loss": dict(
            oscillator=Oscillator(ramp_ps=0.0012, ramp_start=1000, step_ps=3.5, step_at=2800),
            cycles=4000,
            schedule=combine(
                once(at_cycle(1), "GAIN_TARGET", 4095),
                enable(),
                once(in_state(logic.SEARCH, after=2900), "STATUS", 0x0002, delay=5),
                once(in_state(logic.SEARCH, after=2900), "BAND_STEP", 100, delay=9),
            ),
        ),
        # band 39 acquired at fine 224 with carries 45% larger than a unit step:
        # the probe must go down to 38, and the ramp's move across the carry
        # to 40 must leave the step learned there
        "carry": dict(
            oscillator=Oscillator(base_ps=CARRY_BASE_PS, fine_ps=1.1 / UNIT_STEP_CODES, carry_ps=CARRY_PS,
                                  ramp_ps=-0.0008, ramp_start=1000),
            cycles=4800,
            schedule=combine(once(at_cycle(1), "GAIN_TARGET", 1000), enable()),
        ),
        "carry_near": dict(
            oscillator=Oscillator(base_ps=CARRY_NEAR_BASE_PS, fine_ps=1.1 / UNIT_STEP_CODES,
                                  carry_ps=CARRY_NEAR_PS, ramp_ps=-0.0008, ramp_start=1000),
            cycles=4800,
            schedule=combine(once(at_cycle(1), "GAIN_TARGET", 1000), enable()),
        ),
        "servo": dict(
            oscillator=Oscillator(),
            cycles=SERVO_FREEZE + 2300,
            schedule=combine(
                enable(),
                once(in_state(logic.LOCKED), "SERVO", 0xFF, delay=SERVO_WRITE_DELAY),
                once(at_cycle(SERVO_FREEZE), "SERVO", 0x100 | 0xFF),
            ),
        ),
        "out_of_range": dict(
            oscillator=Oscillator(base_ps=185.0),
            cycles=500,
            schedule=combine(enable(), once(at_cycle(420), "CTRL", 0), once(at_cycle(440), "CTRL", CTRL_ENABLE)),
        ),
        "gain_failure": dict(
            oscillator=Oscillator(fine_ps=0.0),
            cycles=800,
            schedule=enable(),
        ),
        "stuck_detector": dict(
            oscillator=Oscillator(),
            cycles=3100,
            schedule=enable(),
            detector=lambda k, early: 1,
        ),
        "held_phase": dict(
            oscillator=Oscillator(),
            cycles=2000,
            schedule=enable(),
            detector=alternating(HOLD_START),
        ),
        "slow_slip": dict(
            oscillator=Oscillator(step_ps=SLIP_STEP_PS, step_at=SLIP_START),
            cycles=2000,
            schedule=enable(),
            detector=alternating(SLIP_START),
        ),
        "manual_and_hold": dict(
            oscillator=Oscillator(),
            cycles=3000,
            schedule=combine(
                once(at_cycle(3), "CTRL", CTRL_ENABLE | CTRL_MANUAL),
                once(at_cycle(20), "BAND_MANUAL", 0x3FF),
                once(at_cycle(40), "FINE_MANUAL", 0xFF00),
                once(at_cycle(70), "CTRL", CTRL_MANUAL),
                once(at_cycle(80), "ACQ_GEARS", 0x1008),
                once(at_cycle(90), "CTRL", CTRL_ENABLE),
                once(in_state(logic.SEARCH), "CTRL", CTRL_ENABLE | CTRL_HOLD, delay=50),
                once(in_state(logic.SEARCH), "CTRL", CTRL_ENABLE, delay=90),
                once(in_state(logic.ACQUIRE), "CTRL", CTRL_ENABLE | CTRL_HOLD, delay=10),
                once(in_state(logic.ACQUIRE), "CTRL", CTRL_ENABLE, delay=30),
                once(in_state(logic.TRACK), "ACQ_GEARS", 0x2020, delay=5),
                once(in_state(logic.TRACK), "CTRL", 0, delay=20),
                once(in_state(logic.TRACK), "CTRL", CTRL_ENABLE, delay=30),
                once(in_state(logic.LOCKED), "CTRL", CTRL_ENABLE | CTRL_HOLD, delay=40),
                once(in_state(logic.LOCKED), "CTRL", CTRL_ENABLE, delay=100),
            ),
        ),
    }


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    require("iverilog", "vvp")
    build = tmp_path_factory.mktemp("twin")
    binary = build / "tb_twin.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return build, binary


def run_rtl(simulator, name, lines):
    build, binary = simulator
    stimulus = build / f"{name}.stim"
    output = build / f"{name}.out"
    stimulus.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+output={output}"],
        capture_output=True, text=True, timeout=300, cwd=build,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "FATAL" not in log.upper(), log
    assert f"cycles {len(lines)}" in log, log
    rows = []
    for number, text in enumerate(output.read_text().splitlines()):
        fields = text.split()
        assert len(fields) == len(COLUMNS), f"line {number}: {text!r}"
        assert all(field.isdigit() for field in fields), f"unknown bits on line {number}: {text!r}"
        rows.append(tuple(int(field) for field in fields))
    return rows


def first_mismatch(rows, expected):
    for rtl, twin in zip(rows, expected):
        if rtl != twin:
            columns = [f"{name} rtl {a} twin {b}" for name, a, b in zip(COLUMNS, rtl, twin) if a != b]
            return f"cycle {twin[0]}: " + ", ".join(columns)
    return None


def states_of(expected):
    return [row[COLUMNS.index("state")] for row in expected]


@functools.cache
def twin_run(name):
    """Stimulus lines and expected outputs of a scenario, as tuples so that no caller changes them."""
    scenario = scenarios()[name]
    lines, expected = closed_loop(scenario["oscillator"], scenario["cycles"], scenario["schedule"],
                                  scenario.get("detector"))
    return tuple(lines), tuple(expected)


@pytest.mark.parametrize("name", list(scenarios()))
def test_rtl_matches_twin(simulator, name):
    lines, expected = twin_run(name)
    rows = run_rtl(simulator, name, lines)
    assert len(rows) == len(expected)
    mismatch = first_mismatch(rows, expected)
    assert mismatch is None, f"{name}: {mismatch}"
    COVERAGE[name](expected)


# what each scenario must have reached, so that agreement is not agreement on idling

def column(expected, name):
    return [row[COLUMNS.index(name)] for row in expected]


def covers_lock(expected):
    states = states_of(expected)
    for state in (logic.START, logic.SEARCH, logic.GAIN, logic.ACQUIRE, logic.TRACK, logic.LOCKED):
        assert state in states
    assert states[-1] == logic.LOCKED
    assert 0 in column(expected, "div_rstb")[states.index(logic.ACQUIRE):]
    assert set(column(expected, "gear")) == {0, 1, 2, 3}
    covers_pull_in(expected)


def gain_counts(expected):
    """Entry row of the first acquisition, and c0 and c511 of the gain counts before it."""
    counts = column(expected, "count")
    (entry, _), *_ = acquisitions(expected)
    # c511 stays in COUNT over the division, so c0 is the count before it
    c511 = counts[entry]
    changed = max(k for k in range(entry) if counts[k] != c511)
    assert entry - changed - 1 == logic.C["DIVIDE_CYCLES"]
    return entry, counts[changed], c511


def covers_guess_load(expected):
    """BAND_STEP holds the bus writes up to the edge that enters ACQUIRE, where the guess from
    the gain counts overrides the write of that edge, and reads back on the next cycle."""
    entry, c0, c511 = gain_counts(expected)
    guess = band_step_guess(c511 - c0, column(expected, "band")[entry])
    assert guess not in (WRITTEN_STEP, logic.C["BAND_STEP_DEFAULT"])
    # the first write's cycle still reads the reset value
    reads = column(expected, "rdata")[entry - GUESS_WRITES:entry + GUESS_WRITES + 1]
    assert reads == [logic.C["BAND_STEP_DEFAULT"]] + [WRITTEN_STEP] * GUESS_WRITES + [guess] * GUESS_WRITES
    assert states_of(expected)[-1] == logic.LOCKED


def covers_drift_and_loss(expected):
    states = states_of(expected)
    bands = column(expected, "band")
    locked = states.index(logic.LOCKED)
    tracking = [k for k in range(locked, 2800) if states[k] in (logic.TRACK, logic.LOCKED)]
    assert any(bands[k] != bands[k - 1] for k in tracking[1:]), "no drift move"
    band_steps = {row[COLUMNS.index("rdata")] for row in expected[:2800] if row[0] % 16 == logic.ADDRESSES["BAND_STEP"]}
    assert band_steps - {logic.C["BAND_STEP_DEFAULT"]}, "no band step learned"
    lol = column(expected, "lol")
    assert 1 in lol and lol[-1] == 0, "loss of lock not seen or not cleared"
    assert states[-1] == logic.LOCKED


def band_step_reads(expected, start=0):
    """(cycle, BAND_STEP) of every read of the register from start on."""
    address = logic.ADDRESSES["BAND_STEP"]
    return [(row[0], row[COLUMNS.index("rdata")]) for row in expected[start:] if row[0] % 16 == address]


def carry_moves(expected):
    """The first TRACK row and the rows of the drift moves after it, once the probe from band 39
    has gone down to 38 and the first two moves have gone to 40 (a carry) and 41."""
    states, bands = states_of(expected), column(expected, "band")
    tracking = states.index(logic.TRACK)
    acquiring = [bands[k] for k in range(tracking) if states[k] == logic.ACQUIRE]
    assert acquiring[0] == 39 and 38 in acquiring and 40 not in acquiring, "probe across the carry"
    moves = [k for k in range(tracking + 1, len(bands)) if bands[k] != bands[k - 1]]
    assert [bands[k] for k in moves[:2]] == [40, 41], moves
    return tracking, moves


def covers_carry(expected):
    # one carry move and one unit move after it
    tracking, moves = carry_moves(expected)
    learned = band_step_reads(expected, tracking + 1)[0][1]
    held = [value for cycle, value in band_step_reads(expected, tracking + 1) if cycle < moves[1]]
    assert set(held) == {learned}, "the carry move taught the step"
    assert all(abs(value - CARRY_STEP_CODES) > 30 for _, value in band_step_reads(expected, tracking + 1))


def carry_near_steps(expected):
    """BAND_STEP read before the carry move to 40, between it and the unit move to 41, and
    well after that."""
    tracking, moves = carry_moves(expected)
    reads = band_step_reads(expected, tracking + 1)
    before = [value for cycle, value in reads if cycle < moves[0]]
    between = [value for cycle, value in reads if moves[0] < cycle < moves[1]]
    after = [value for cycle, value in reads if cycle > moves[1] + 100]
    return before, between, after


def covers_carry_near(expected):
    # the carry move to 40 teaches its own step, the unit move to 41 the unit's again
    before, between, after = carry_near_steps(expected)
    assert len(set(before)) == 1 and between and after


def acquisitions(expected):
    """Entry row and pull-in edges of every acquisition, the pull-in before
    the band probe and the one after it added: the rest of the schedule is
    fixed (gear 0, the probe's three gears, gears 1 and 2 on the return), so
    its length gives the pull-ins."""
    states = states_of(expected)
    fixed = logic.RUN_START + 2 * logic.C["ACQ_CYCLES_DEFAULT"] + 4 * logic.C["PROBE_CYCLES"] + 1
    found = []
    for k in range(1, len(states)):
        if states[k] == logic.ACQUIRE != states[k - 1]:
            end = k
            while end < len(states) and states[end] == logic.ACQUIRE:
                end += 1
            found.append((k, end - k - fixed))
    return found


def covers_pull_in(expected):
    """The first acquisition starts at the preset of its gain counts and
    pulls in until a reversal, before the band probe and after it, each
    short of PULLIN_MAX."""
    counts, fines = column(expected, "count"), column(expected, "fine")
    (entry, pull_in), *_ = acquisitions(expected)
    # c511 stays in COUNT over the division, so c0 is the count before it
    c511 = counts[entry]
    changed = max(k for k in range(entry) if counts[k] != c511)
    assert entry - changed - 1 == logic.C["DIVIDE_CYCLES"]
    c0 = counts[changed]
    assert fines[entry] == frequency_preset(c0, c511 - c0) != logic.C["START_FINE"]
    assert 2 <= pull_in < 2 * logic.C["PULLIN_MAX"]


def covers_held_phase(expected):
    states = states_of(expected)
    assert states.index(logic.LOCKED) < HOLD_START
    assert set(states[HOLD_START:]) == {logic.LOCKED}
    assert 1 not in column(expected, "lol")

    # the counts still move by one now and then
    counts = set(column(expected, "count")[HOLD_START:])
    assert logic.C["LOCK_TARGET"] in counts and len(counts) > 1


def covers_slow_slip(expected):
    states = states_of(expected)
    assert states.index(logic.LOCKED) < SLIP_START

    # loss of lock by the phase sum alone: every window after the step is
    # within the tolerance, and the loss comes after several of them
    lol = column(expected, "lol")
    lost = lol.index(1)
    assert lost > SLIP_START + 2 * logic.C["LOCK_WINDOW"]
    counts = column(expected, "count")[SLIP_START:lost + 1]
    assert all(abs(count - logic.C["LOCK_TARGET"]) <= logic.C["LOCK_TOLERANCE"] for count in counts)
    assert states[lost - 1] == logic.LOCKED and states[lost] == logic.SEARCH


def covers_servo(expected):
    """A target above any correlation raises beta through the fast gears,
    half of itself a window in gears 0 and 1 and a quarter in 2 and 3, and
    the freeze bit holds it."""
    states = states_of(expected)
    locked = states.index(logic.LOCKED)
    assert set(states[locked:]) == {logic.LOCKED}
    # a cycle that writes reads back the written register, so the cycles of
    # the target write just after lock are left out
    betas = [(row[0], row[COLUMNS.index("rdata")]) for row in expected
             if row[0] % 16 == logic.ADDRESSES["BETA"] and row[0] > locked + SERVO_WRITE_DELAY + 1]
    before = [beta for k, beta in betas if k < SERVO_FREEZE]
    after = [beta for k, beta in betas if k > SERVO_FREEZE + 2]
    steps = sorted({beta for beta in before})
    assert len(steps) >= 5 and before == sorted(before), steps
    shifts = [int(shift) for shift in SERVO_GAIN_SHIFT]
    assert all(high - low == (low >> 1) >> shifts[gear]
               for gear, (low, high) in enumerate(zip(steps, steps[1:]))), steps
    assert len(set(after)) == 1 and after[0] == before[-1]


def covers_failure(expected):
    assert states_of(expected)[-1] == logic.FAIL
    assert column(expected, "cal_fail")[-1] == 1


def covers_stuck_detector(expected):
    states = states_of(expected)
    entries = sum(1 for k in range(1, len(states)) if states[k] == logic.SEARCH != states[k - 1])
    assert entries == 3 and states[-1] == logic.FAIL

    # no decision ever reverses, so every pull-in runs to its limit
    pull_ins = [pull_in for _, pull_in in acquisitions(expected)]
    assert pull_ins == [2 * logic.C["PULLIN_MAX"]] * 3


def covers_manual_and_hold(expected):
    states = states_of(expected)
    assert column(expected, "band")[60] == 127 and column(expected, "fine")[60] == 256
    assert column(expected, "dco_en")[60] == 1 and column(expected, "dco_en")[85] == 0
    assert states.count(logic.START) >= 2 * logic.C["START_CYCLES"]
    assert states[-1] == logic.LOCKED

    # the window held over the hold counts the held cycles' edges too
    assert column(expected, "lol")[-1] == 1


COVERAGE = {
    "lock": covers_lock,
    "guess_load": covers_guess_load,
    "drift_and_loss": covers_drift_and_loss,
    "carry": covers_carry,
    "carry_near": covers_carry_near,
    "servo": covers_servo,
    "out_of_range": covers_failure,
    "gain_failure": covers_failure,
    "stuck_detector": covers_stuck_detector,
    "manual_and_hold": covers_manual_and_hold,
    "held_phase": covers_held_phase,
    "slow_slip": covers_slow_slip,
}


# the stand-in's band law has a fixed load of about 110 band units (base_ps / band_ps) where the
# guess assumes 24, so its guess of 210 codes starts the probe of the carry scenarios 110 codes
# past the stand-in's step of 100

@pytest.mark.xfail(strict=True, reason="the probe learns 109 codes against the stand-in's 100, because the "
                   "guess of 210 from the stand-in's band law starts it 110 codes off")
def test_carry_probe_learns_the_unit_step():
    _, expected = twin_run("carry")
    tracking, _ = carry_moves(expected)
    learned = band_step_reads(expected, tracking + 1)[0][1]
    assert abs(learned - UNIT_STEP_CODES) <= 4, learned


@pytest.mark.xfail(strict=True, reason="the probe learns 109 codes against the stand-in's 100, because the "
                   "guess of 210 from the stand-in's band law starts it 110 codes off")
def test_carry_near_probe_learns_the_unit_step():
    _, expected = twin_run("carry_near")
    before, _, _ = carry_near_steps(expected)
    assert abs(before[0] - UNIT_STEP_CODES) <= 4, before


@pytest.mark.xfail(strict=True, reason="the carry move learns 101 codes against 105, because it starts from "
                   "the 109 that the probe learned from the stand-in's far guess of 210")
def test_carry_near_carry_move_learns_its_step():
    _, expected = twin_run("carry_near")
    _, between, _ = carry_near_steps(expected)
    assert any(abs(value - CARRY_NEAR_STEP_CODES) <= 3 for value in between), between


@pytest.mark.xfail(strict=True, reason="the unit move to 41 learns 95 codes against 100, because the ramp "
                   "shifts the code about 5 codes over the 64 cycles the step is measured in, and the moves "
                   "after the probe from the stand-in's guess of 210 no longer leave the 97 learned before")
def test_carry_near_unit_move_learns_the_unit_step():
    _, expected = twin_run("carry_near")
    _, _, after = carry_near_steps(expected)
    assert abs(after[-1] - UNIT_STEP_CODES) <= 4, after


def test_tracking_gains_arithmetic():
    # 16 target / spread rounded half up: 64.0, 56.9, 12.5, 12.375, 12.625
    assert tracking_gains(32, 8, 6) == (64, 64)
    assert tracking_gains(32, 8, 7) == (64, 32)
    assert tracking_gains(32, 9, 6) == (57, 57)
    assert tracking_gains(25, 32, 6) == (13, 13)
    assert tracking_gains(99, 128, 6) == (12, 12)
    assert tracking_gains(101, 128, 6) == (13, 13)
    assert tracking_gains(32, 1000, 6) == (1, 1)
    assert tracking_gains(32, 8, 15) == (64, 1)
    assert tracking_gains(4095, 1, 0) == (32767, 262143)
    assert tracking_gains(1024, 1, 10) == (16384, 1024)
    with pytest.raises(ValueError):
        tracking_gains(512, 0, 6)


def test_frequency_preset_arithmetic():
    # 511 * offset / spread, rounded half up and clamped
    # the count target is GAIN_COUNT_TARGET, 960
    assert frequency_preset(958, 8) == 128
    assert frequency_preset(953, 8) == 447
    assert frequency_preset(956, 8) == 256
    assert frequency_preset(959, 6) == 85
    assert frequency_preset(0, 4095) == 120
    assert frequency_preset(960, 8) == 0
    assert frequency_preset(966, 8) == 0
    assert frequency_preset(952, 8) == 511
    assert frequency_preset(876, 8) == 511
    with pytest.raises(ValueError):
        frequency_preset(956, 0)


def test_band_step_guess_arithmetic():
    # 424000 / (spread * (band + 24)), rounded half up and clamped to 1..1023
    # tt, ss and ff: 424000 / 3696 = 114.72, 424000 / 2706 = 156.69, 424000 / 5661 = 74.90
    assert band_step_guess(56, 42) == 115
    assert band_step_guess(66, 17) == 157
    assert band_step_guess(51, 87) == 75
    # 424000 / 6784 = 62.5 and 424000 / 16000 = 26.5 round up, 424000 / 1763 = 240.4991 down
    assert band_step_guess(212, 8) == 63
    assert band_step_guess(128, 101) == 27
    assert band_step_guess(41, 19) == 240
    # 424000 / 414 = 1024.15 clamps, 424000 / 415 = 1021.69 does not, 424000 / 96 = 4416.67 clamps
    assert band_step_guess(9, 22) == 1023
    assert band_step_guess(5, 59) == 1022
    assert band_step_guess(4, 0) == 1023
    assert band_step_guess(1, 0) == 1023
    # the widest spread and band, 424000 / 618345 = 0.69, and a spread past the count's twelve
    # bits, 424000 / 848016 = 0.49998, which clamps
    assert band_step_guess(4095, 127) == 1
    assert band_step_guess(4095, 0) == 4
    assert band_step_guess(5616, 127) == 1
    with pytest.raises(ValueError):
        band_step_guess(0, 42)


def run_preset_bench(folder, text):
    require("iverilog", "vvp")
    stimulus = folder / "pairs.txt"
    stimulus.write_text(text)
    binary = folder / "tb_preset.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), str(ROOT / "rtl" / "pll_pkg.sv"),
         str(PRESET_BENCH)],
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr
    return subprocess.run(["vvp", "-n", str(binary), f"+pairs={stimulus}"], capture_output=True, text=True,
                          timeout=300, cwd=folder)


def test_rtl_preset_matches_twin(tmp_path):
    pairs = [(c0, spread) for c0 in range(876, 976) for spread in range(1, 80)]
    pairs += [(c0, spread) for c0 in (0, 1, 127, 959, 960, 961, 4095) for spread in (1, 2, 4, 961, 2047, 4095)]
    generator = random.Random(7)
    pairs += [(generator.randrange(4096), generator.randrange(1, 4096)) for _ in range(3000)]
    targets = [0, 1, 230, 4095] + [generator.randrange(4096) for _ in range(12)]
    bands = [0, 1, 17, 42, 87, 126, 127] + [generator.randrange(128) for _ in range(10)]
    cases = [(c0, spread, targets[i % len(targets)], bands[i % len(bands)]) for i, (c0, spread) in enumerate(pairs)]

    # the guess over every band at spreads around the clamp, the corners' spreads and the widest,
    # and over every spread at the ends of the band range
    spreads = [1, 2, 3, 4, 5, 9, 16, 51, 56, 66, 128, 212, 255, 256, 1000, 2047, 2048, 4094, 4095]
    cases += [(900, spread, 230, band) for spread in spreads for band in range(128)]
    cases += [(900, spread, 230, band) for spread in range(1, 4096) for band in (0, 127)]
    cases += [(900, generator.randrange(1, 4096), 230, generator.randrange(128)) for _ in range(2000)]

    result = run_preset_bench(tmp_path, "".join(" ".join(map(str, case)) + "\n" for case in cases))
    lines = result.stdout.splitlines()
    assert result.returncode == 0 and f"done {len(cases)}" in lines, result.stdout[-2000:] + result.stderr
    rows = [tuple(map(int, line.split())) for line in lines[:len(cases)]]
    assert [row[:4] for row in rows] == cases
    misses = [row for row in rows
              if row[4:] != (frequency_preset(row[0], row[1]), tracking_gains(row[2], row[1], 6)[0],
                             band_step_guess(row[1], row[3]))]
    assert not misses, misses[:10]
    guesses = {row[6] for row in rows}
    assert {1, 1023} <= guesses and len(guesses) > 500


@pytest.mark.parametrize("text", ["382 8 92 17\n383 8 92\n", "382 8 92 17\n383 x 92 17\n", "382 0 92 17\n",
                                  "382 8 92 128\n"],
                         ids=["short", "garbled", "zero", "band"])
def test_preset_bench_rejects_a_bad_line(tmp_path, text):
    result = run_preset_bench(tmp_path, text)
    assert result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper()
    assert "done" not in result.stdout


def test_twin_reads_the_package(tmp_path):
    constants, states = logic.read_package()
    assert constants["LOCK_TARGET"] == 2 * constants["SEARCH_TARGET"]
    assert states["LOCKED"] == logic.LOCKED
    garbled = tmp_path / "pll_pkg.sv"
    garbled.write_text("package okapi_pll_pkg;\nendpackage\n")
    with pytest.raises(ValueError):
        logic.read_package(garbled)


def test_twin_registers():
    twin = LogicTwin({"BAND_STEP": 0xFFFF, "trim": 3})
    assert twin.read("BAND_STEP") == 1023 and twin.trim == 3
    assert twin.read(14) == 0
    with pytest.raises(KeyError):
        LogicTwin().write("NO_SUCH_REGISTER", 1)
    with pytest.raises(KeyError):
        LogicTwin({"STATUS": 1})

    # a write lands on the edge, so the edge itself still sees the old value
    twin.write("CTRL", 1)
    assert twin.read("CTRL") == 0
    assert twin.edge(0, 0).state == logic.RESET
    assert twin.read("CTRL") == 1
    assert twin.edge(0, 0).state == logic.START


def test_comparison_catches_a_changed_output():
    expected = [(0, 64, 256, 0, 0, 0, 0, 8, 0, 0, 0, 0, 0)]
    changed = [(0, 64, 256, 0, 0, 1, 0, 8, 0, 0, 0, 0, 0)]
    assert first_mismatch(changed, expected) == "cycle 0: lock rtl 1 twin 0"
