"""Measurements of the logic testbench, kept apart from cocotb so that they
can be tested without a simulator."""

import math
import re

NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")
NUMBER_PATTERN = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?|[-+]?inf|nan")


class CheckError(ValueError):
    pass


def _bits(samples, what):
    values = list(samples)
    for value in values:
        if value not in (0, 1):
            raise CheckError(f"{what} holds {value!r}, not 0 or 1")
    return values


def lock_cycles(lock, start):
    """Cycles from the start cycle to the first cycle with lock high, or None
    when lock never rises."""
    values = _bits(lock, "lock")
    if not 0 <= start < len(values):
        raise CheckError(f"start cycle {start} outside {len(values)} samples")
    for index in range(start, len(values)):
        if values[index]:
            return index - start
    return None


def lock_drops(lock, start):
    """Falling edges of lock after its first rise at or after the start cycle."""
    values = _bits(lock, "lock")
    if not 0 <= start < len(values):
        raise CheckError(f"start cycle {start} outside {len(values)} samples")
    first = lock_cycles(values, start)
    if first is None:
        raise CheckError("lock never rose")
    tail = values[start + first:]
    return sum(1 for before, after in zip(tail, tail[1:]) if before and not after)


def window_counts(totals, start, window):
    """Counts in consecutive windows of a cumulative edge count, the first
    window beginning at the start sample."""
    values = list(totals)
    if window < 1:
        raise CheckError(f"window of {window} cycles")
    if not 0 <= start < len(values):
        raise CheckError(f"start sample {start} outside {len(values)} samples")
    for before, after in zip(values, values[1:]):
        if after < before:
            raise CheckError("cumulative count went down")
    return [values[index + window] - values[index]
            for index in range(start, len(values) - window, window)]


def bad_windows(counts, target, tolerance):
    """Windows whose count is more than the tolerance away from the target."""
    if not counts:
        raise CheckError("no complete window")
    return sum(1 for count in counts if abs(count - target) > tolerance)


def phase_slips(errors, period):
    """Cycle slips in a sequence of phase errors wrapped into half a period
    either side: a step of more than half a period between neighbours is the
    wrap of a slip."""
    values = [float(value) for value in errors]
    if len(values) < 2:
        raise CheckError("fewer than two phase errors")
    for value in values:
        if math.isnan(value) or abs(value) > period / 2:
            raise CheckError(f"phase error {value} outside half a period")
    return sum(1 for before, after in zip(values, values[1:]) if abs(after - before) > period / 2)


def worst_error(errors):
    """Largest magnitude of a sequence of phase errors, with its sign."""
    values = [float(value) for value in errors]
    if not values or any(math.isnan(value) for value in values):
        raise CheckError("missing phase error")
    return max(values, key=abs)


def runs(values):
    """Runs of equal values as (value, length) pairs."""
    result = []
    for value in values:
        if result and result[-1][0] == value:
            result[-1] = (value, result[-1][1] + 1)
        else:
            result.append((value, 1))
    return result


def gear_sequence(gears, running):
    """Gears of the running cycles as (gear, cycles) runs; cycles with the
    filter stopped are left out."""
    gears, running = list(gears), _bits(running, "run")
    if len(gears) != len(running):
        raise CheckError("gear and run samples differ in length")
    for gear in gears:
        if gear not in (0, 1, 2, 3):
            raise CheckError(f"gear {gear!r}")
    return runs(gear for gear, active in zip(gears, running) if active)


def beta_bounds(target, spread, resolution=2):
    """Range of the tracking beta, 16 target / spread rounded half up and
    clamped to 1..32767, over counted spreads within the resolution of the
    true spread."""
    if spread <= 0 or not math.isfinite(spread):
        raise CheckError(f"spread {spread}")
    low = max(1, math.floor(spread - resolution))
    high = math.ceil(spread + resolution)

    def beta(value):
        return min(max((32 * target + value) // (2 * value), 1), 32767)

    return beta(high), beta(low)


def status_fields(value):
    """Fields of the STATUS register."""
    if not isinstance(value, int) or not 0 <= value < 1 << 16:
        raise CheckError(f"STATUS read {value!r}")
    return {"lock": value & 1, "lol": value >> 1 & 1, "cal_fail": value >> 2 & 1, "state": value >> 4 & 7}


def format_result(name, passed, figures):
    if not NAME_PATTERN.fullmatch(name):
        raise CheckError(f"case name {name!r}")
    words = [name, "PASS" if passed else "FAIL"]
    for key, value in figures.items():
        if not NAME_PATTERN.fullmatch(key):
            raise CheckError(f"figure name {key!r}")
        words.append(f"{key}:{float(value):.6g}")
    return " ".join(words)


def parse_result(line):
    """(name, passed, figures) of a result line; anything else raises."""
    words = line.split()
    if len(words) < 2:
        raise CheckError(f"short result line {line!r}")
    name, verdict = words[0], words[1]
    if not NAME_PATTERN.fullmatch(name):
        raise CheckError(f"case name {name!r}")
    if verdict not in ("PASS", "FAIL"):
        raise CheckError(f"verdict {verdict!r}")
    figures = {}
    for word in words[2:]:
        key, colon, value = word.partition(":")
        if not colon or not NAME_PATTERN.fullmatch(key) or not NUMBER_PATTERN.fullmatch(value):
            raise CheckError(f"figure {word!r}")
        if key in figures:
            raise CheckError(f"figure {key} twice")
        figures[key] = float(value)
    return name, verdict == "PASS", figures


CONSTANT_PATTERN = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(\d+)\s*;", re.MULTILINE)


def package_constants(text):
    """The design constants of the logic package, written one a line as
    localparam int NAME = VALUE;"""
    constants = {}
    for name, value in CONSTANT_PATTERN.findall(text):
        if name in constants:
            raise CheckError(f"constant {name} twice")
        constants[name] = int(value)
    if not constants:
        raise CheckError("no constant in the package")
    return constants
