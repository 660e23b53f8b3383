"""Sequencer twin, cycle-exact to the okapi_pll_logic RTL.

One call of LogicTwin.edge is one rising reference edge. The constants and
the state encoding are read from the RTL package, so that a change there
reaches the twin without a second copy of the numbers.
"""

import re
from collections import namedtuple
from pathlib import Path

from .filter import (FRACTION, filter_edge, filter_fine, filter_integrator, filter_reversal, filter_state, servo_beta,
                     servo_gear_next, tracking_alpha, window_ended)

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "pll_pkg.sv"

CONSTANT_LINE = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", re.MULTILINE)
STATE_LINE = re.compile(r"^\s*STATE_(\w+)\s*=\s*3'd(\d+)\s*,?\s*$", re.MULTILINE)


def read_package(path=PACKAGE):
    text = Path(path).read_text()
    constants = {name: int(value) for name, value in CONSTANT_LINE.findall(text)}
    states = {name: int(value) for name, value in STATE_LINE.findall(text)}
    if not constants:
        raise ValueError(f"no constants found in {path}")
    if sorted(states.values()) != list(range(8)):
        raise ValueError(f"state encoding in {path} is not 8 distinct codes: {states}")
    return constants, states


C, STATES = read_package()
STATE_NAMES = {code: name for name, code in STATES.items()}
RESET, START, SEARCH, GAIN, ACQUIRE, TRACK, LOCKED, FAIL = (
    STATES[name] for name in ("RESET", "START", "SEARCH", "GAIN", "ACQUIRE", "TRACK", "LOCKED", "FAIL")
)

SEARCH_END = C["COUNT_SETTLE"] + C["SEARCH_WINDOW"]
GAIN_END = C["COUNT_SETTLE"] + C["GAIN_WINDOW"]
RUN_START = C["RESTART_CYCLES"] + C["DECISION_DELAY"]
SEARCH_TRIALS = 7

# name: (address, stored bits, reset value), writable ones only
WRITABLE = {
    "CTRL": (C["ADDR_CTRL"], 3, 0),
    "BAND_MANUAL": (C["ADDR_BAND_MANUAL"], 7, C["BAND_MANUAL_DEFAULT"]),
    "FINE_MANUAL": (C["ADDR_FINE_MANUAL"], 9, C["FINE_MANUAL_DEFAULT"]),
    "ACQ_GEARS": (C["ADDR_ACQ_GEARS"], 16, (C["DRIFT_CYCLES_DEFAULT"] << 8) | C["ACQ_CYCLES_DEFAULT"]),
    "TRACK_GEAR": (C["ADDR_TRACK_GEAR"], 8, C["TRACK_SHIFT_DEFAULT"]),
    "GAIN_TARGET": (C["ADDR_GAIN_TARGET"], 12, C["GAIN_TARGET_DEFAULT"]),
    "BAND_STEP": (C["ADDR_BAND_STEP"], 10, C["BAND_STEP_DEFAULT"]),
    "TRIM": (C["ADDR_TRIM"], 4, C["TRIM_DEFAULT"]),
    "SERVO": (C["ADDR_SERVO"], 9, C["SERVO_TARGET_DEFAULT"]),
}
ADDRESSES = {name: C["ADDR_" + name] for name in (*WRITABLE, "STATUS", "BAND", "FINE", "COUNT", "BETA")}
NAMES = {address: name for name, address in ADDRESSES.items()}

LogicOutputs = namedtuple(
    "LogicOutputs", "band fine dco_en div_rstb lock cal_fail state lol gear count"
)


def tracking_gains(gain_target, spread, shift):
    """Tracking-gear beta (8 fractional bits), 16 GAIN_TARGET / spread rounded
    half up, and alpha (14 fractional bits)."""
    if spread < 1:
        raise ValueError(f"spread {spread} must be positive")
    quotient = (32 * (gain_target & 0xFFF) + spread) // (2 * spread)
    beta = min(max(quotient, 1), C["BETA_MAX"])
    return beta, int(tracking_alpha(beta, shift))


def frequency_preset(c0, spread):
    """Fine code that the gain counts place at LOCK_TARGET, rounded half up
    and clamped to the fine range."""
    if spread < 1:
        raise ValueError(f"spread {spread} must be positive")
    offset = C["GAIN_COUNT_TARGET"] - c0
    if offset <= 0:
        return 0
    if offset >= spread:
        return 511
    return (1022 * offset + spread) // (2 * spread)


def band_step_guess(spread, band):
    """Fine codes of one band step from the gain spread and the band,
    K / (spread (band + OFF)) rounded half up and clamped to 1..1023."""
    if spread < 1:
        raise ValueError(f"spread {spread} must be positive")
    product = spread * (band + C["BAND_GUESS_OFFSET"])
    quotient = (2 * C["BAND_GUESS_NUMERATOR"] + product) // (2 * product)
    return min(max(quotient, 1), 1023)


class LogicTwin:
    def __init__(self, registers=None):
        self.values = {name: reset for name, (_, _, reset) in WRITABLE.items()}
        for name, value in (registers or {}).items():
            name = self._name(name)
            if name not in WRITABLE:
                raise KeyError(f"register {name} is read-only")
            self._store(name, value)
        self.pending = []

        self.state = RESET
        self.timer = 0
        self.attempts = 0
        self.trial = 0
        self.result = 0
        self.keep_count = 0
        self.drop_count = 0
        self.sample = 0
        self.code_fine = C["START_FINE"]
        self.pulling = 0
        self.probing = 0
        self.returning = 0
        self.good_windows = 0
        self.window_marked = 0
        self.window_error = 0
        self.phase_sum = 0
        self.dwell = 0
        self.dwell_high = 0
        self.moving = 0
        self.move_down = 0
        self.move_timer = 0
        self.move_run = 0
        self.escalated = 0
        self.fine_before = 0
        self.dco_en = 0
        self.div_rstb = 0
        self.band = C["START_BAND"]
        self.lock = 0
        self.lol = 0
        self.cal_fail = 0
        self.count = 0
        self.track_beta = 1
        self.track_alpha = 1
        self.beta_counted = 1
        self.servo_gear = 0
        self.divided_beta = 1
        self.divided_preset = 0
        self.divided_guess = 1
        self.filter = filter_state(C["START_FINE"])
        self.gear = 0

    # registers

    @staticmethod
    def _name(key):
        name = NAMES.get(key, key) if isinstance(key, int) else str(key).upper()
        if name not in ADDRESSES:
            raise KeyError(f"no register {key!r}")
        return name

    def _store(self, name, value):
        if name in WRITABLE:
            self.values[name] = int(value) & ((1 << WRITABLE[name][1]) - 1)

    def write(self, name, value):
        """Queue a bus write, taken by the next edge like a reg_we cycle."""
        if isinstance(name, int) and 0 <= name < 16 and name not in NAMES:
            return
        self.pending.append((self._name(name), int(value) & 0xFFFF))

    def read(self, name):
        """The value reg_rdata takes on the next edge for this address."""
        if isinstance(name, int) and name not in NAMES:
            return 0
        name = self._name(name)
        if name in WRITABLE:
            return self.values[name]
        if name == "STATUS":
            return (self.state << 4) | (self.cal_fail << 2) | (self.lol << 1) | self.lock
        if name == "BAND":
            return self.band
        if name == "FINE":
            return self.fine
        if name == "BETA":
            return self.track_beta
        return self.count

    @property
    def registers(self):
        return {name: self.read(name) for name in ADDRESSES}

    @property
    def fine(self):
        if self.state in (ACQUIRE, TRACK, LOCKED):
            return int(filter_fine(self.filter))
        return self.code_fine

    @property
    def trim(self):
        return self.values["TRIM"]

    def outputs(self):
        return LogicOutputs(
            self.band, self.fine, self.dco_en, self.div_rstb, self.lock, self.cal_fail,
            self.state, self.lol, self.gear, self.count,
        )

    # one rising edge

    def _gear_phase(self, step, move_step):
        acq = self.values["ACQ_GEARS"] & 0xFF
        span = self.values["ACQ_GEARS"] >> 8
        if self.state == ACQUIRE:
            if self.probing:
                for gear in range(3):
                    if step <= (gear + 1) * C["PROBE_CYCLES"]:
                        return gear
                return 2
            if self.pulling:
                return 0
            if self.returning:
                return 1 if step < RUN_START + C["PROBE_CYCLES"] else 2
            return 0
        if self.state in (TRACK, LOCKED):
            if self.moving and move_step <= span:
                return 1 if self.escalated else 2
            return 3
        return 0

    def edge(self, early_captured, count_ref):
        values = self.values
        enable, manual, hold = values["CTRL"] & 1, (values["CTRL"] >> 1) & 1, (values["CTRL"] >> 2) & 1
        acq = values["ACQ_GEARS"] & 0xFF
        span = values["ACQ_GEARS"] >> 8
        band_step = values["BAND_STEP"]
        count_ref = int(count_ref) & 0xFFF
        fine_out = self.fine
        state = self.state

        step = self.timer + 1
        move_step = self.move_timer + 1
        count_now = (count_ref - self.sample) & 0xFFF
        reversal = filter_reversal(self.filter, int(early_captured) & 1)

        # search decision
        kept = count_now > C["SEARCH_TARGET"]
        result_last = self.band if kept else self.result
        keep_last = count_now if kept else self.keep_count
        drop_last = self.drop_count if kept else count_now
        if result_last == 127:
            chosen = 127
        elif result_last == 0:
            chosen = 0
        elif abs(drop_last - C["SEARCH_TARGET"]) < abs(keep_last - C["SEARCH_TARGET"]):
            chosen = result_last + 1
        else:
            chosen = result_last

        # drift tracking
        fine_int = int(filter_integrator(self.filter)) >> FRACTION
        drift_high = int(fine_int > C["DRIFT_HIGH"])
        drift_low = int(fine_int < C["DRIFT_LOW"])
        if not (drift_high or drift_low):
            dwell_count = 0
        elif self.dwell != 0 and self.dwell_high == drift_high:
            dwell_count = self.dwell + 1
        else:
            dwell_count = 1
        if self.move_down:
            learned = self.fine_before - fine_int
        else:
            learned = fine_int - self.fine_before
        fine_down = fine_int - band_step if fine_int >= band_step else 0
        fine_up = min(fine_int + band_step, 511)

        # a carry of the band bank's binary cells is never probed while the
        # other side has room, and teaches the step only within an eighth of
        # the step held
        band_low = self.band & 7
        if band_low == 7:
            probe_down = fine_int >= band_step or self.band == 127
        elif band_low == 0:
            probe_down = fine_int + band_step > 511 and self.band != 0
        else:
            probe_down = fine_int >= C["START_FINE"]
        unit_move = band_low != 7 if self.move_down else band_low != 0
        near_step = abs(learned - band_step) <= band_step >> 3
        learn_step = int((unit_move or near_step) and 1 <= learned <= 1023)

        nxt = {}
        run = 0
        servo = 0
        hold_integral = int(state == ACQUIRE and self.pulling)
        gear = self._gear_phase(step, move_step)
        load = 0
        load_fine = C["START_FINE"]
        band_step_write = 0
        band_guess_write = 0
        lol_set = 0
        to_search = False
        to_fail = False
        move_now = False

        if state == FAIL or hold:
            pass
        elif not enable or manual:
            nxt.update(state=RESET, timer=0, lock=0, probing=0, returning=0)
            if enable:
                nxt.update(dco_en=1, div_rstb=1, band=values["BAND_MANUAL"], code_fine=values["FINE_MANUAL"])
            else:
                nxt.update(dco_en=0, div_rstb=0, band=C["START_BAND"], code_fine=C["START_FINE"])
        else:
            if state == RESET:
                nxt.update(state=START, timer=0, attempts=0, dco_en=1, div_rstb=1,
                           band=C["START_BAND"], code_fine=C["START_FINE"])

            elif state == START:
                nxt["timer"] = step
                if step == C["START_CYCLES"]:
                    to_search = True

            elif state == SEARCH:
                nxt["timer"] = step
                if step == C["COUNT_SETTLE"]:
                    nxt["sample"] = count_ref
                elif step == SEARCH_END:
                    nxt.update(timer=0, count=count_now)
                    if self.trial < SEARCH_TRIALS:
                        nxt.update(result=result_last, keep_count=keep_last, drop_count=drop_last,
                                   trial=self.trial + 1)
                        if self.trial == SEARCH_TRIALS - 1:
                            nxt["band"] = chosen
                        else:
                            nxt["band"] = result_last | (32 >> self.trial)
                    elif abs(count_now - C["SEARCH_TARGET"]) > C["SEARCH_RANGE"]:
                        to_fail = True
                    else:
                        nxt.update(state=GAIN, trial=0, code_fine=0)

            elif state == GAIN:
                nxt["timer"] = step
                if self.trial == 2:
                    # the sequential dividers' results, with the alpha shift read at the load
                    if step == C["DIVIDE_CYCLES"]:
                        nxt.update(state=ACQUIRE, timer=0, track_beta=self.divided_beta,
                                   track_alpha=int(tracking_alpha(self.divided_beta, values["TRACK_GEAR"])),
                                   beta_counted=self.divided_beta, servo_gear=0,
                                   code_fine=C["START_FINE"], div_rstb=0, pulling=1)
                        load = 1
                        load_fine = self.divided_preset
                        band_guess_write = 1
                elif step == C["COUNT_SETTLE"]:
                    nxt["sample"] = count_ref
                elif step == GAIN_END:
                    nxt.update(timer=0, count=count_now)
                    spread = count_now - self.keep_count
                    if self.trial == 0:
                        nxt.update(keep_count=count_now, trial=1, code_fine=511)
                    elif spread < C["SPREAD_MIN"]:
                        to_fail = True
                    else:
                        beta, _ = tracking_gains(values["GAIN_TARGET"], spread, values["TRACK_GEAR"])
                        nxt.update(trial=2, divided_beta=beta,
                                   divided_preset=frequency_preset(self.keep_count, spread),
                                   divided_guess=band_step_guess(spread, self.band))

            elif state == ACQUIRE:
                nxt["timer"] = step
                if step == C["RESTART_CYCLES"]:
                    nxt["div_rstb"] = 1
                run = int(self.probing or step >= RUN_START)

                # pull-in until the first reversal, then the gear schedule from its start
                if self.pulling:
                    if run and (reversal or step == RUN_START + C["PULLIN_MAX"] - 1):
                        nxt.update(pulling=0, timer=RUN_START - 1)
                elif self.probing:
                    # back from the probe to the code acquired in gear 0, with a pull-in and
                    # gears 1 and 2; the step is learned once both codes have settled
                    if step == 3 * C["PROBE_CYCLES"]:
                        load = 1
                        load_fine = self.fine_before
                        nxt.update(timer=RUN_START - 1, probing=0, returning=1, pulling=1,
                                   move_down=1 - self.move_down, fine_before=fine_int,
                                   band=self.band + 1 if self.move_down else self.band - 1)
                elif self.returning:
                    if step >= RUN_START + C["PROBE_CYCLES"] + acq:
                        band_step_write = learn_step
                        nxt.update(state=TRACK, timer=0, sample=count_ref, good_windows=0,
                                   window_marked=0, dwell=0, dwell_high=0, moving=0, returning=0)
                elif step >= RUN_START + acq:
                    # probe the neighbouring band towards the middle of the fine range
                    down = probe_down
                    load = 1
                    load_fine = fine_down if down else fine_up
                    nxt.update(timer=0, probing=1, move_down=int(down), fine_before=fine_int,
                               band=self.band - 1 if down else self.band + 1)

            elif state in (TRACK, LOCKED):
                run = 1
                servo = int(not self.moving and not (values["SERVO"] >> 8) & 1)

                # drift moves
                nxt["dwell_high"] = drift_high
                if self.moving:
                    if reversal:
                        nxt.update(move_run=0, escalated=0)
                    else:
                        nxt["move_run"] = min(self.move_run + 1, C["MOVE_RUN"])
                        if self.move_run + 1 >= C["MOVE_RUN"]:
                            nxt["escalated"] = 1
                    nxt["dwell"] = min(dwell_count, C["DRIFT_DWELL"])
                    if move_step > 2 * span:
                        nxt["moving"] = 0
                        band_step_write = learn_step
                    else:
                        nxt["move_timer"] = move_step
                elif dwell_count >= C["DRIFT_DWELL"]:
                    nxt["dwell"] = 0
                    if drift_high and self.band != 0:
                        move_now = True
                        nxt.update(move_down=1, band=self.band - 1)
                        load_fine = fine_down
                    elif drift_low and self.band != 127:
                        move_now = True
                        nxt.update(move_down=0, band=self.band + 1)
                        load_fine = fine_up
                    if move_now:
                        load = 1
                        gear = 2
                        nxt.update(moving=1, move_timer=0, move_run=0, escalated=0, fine_before=fine_int)
                else:
                    nxt["dwell"] = dwell_count

                # lock windows
                # in LOCKED the window errors add up to the phase moved since
                # lock, which catches a slip spread over several windows
                nxt["timer"] = step
                nxt["window_marked"] = int(self.window_marked or move_now)
                if step == C["LOCK_WINDOW"]:
                    error = count_now - C["LOCK_TARGET"]
                    phase_sum = self.phase_sum + error
                    nxt.update(timer=0, sample=count_ref, count=count_now, window_marked=int(move_now))
                    if abs(error) > C["LOCK_TOLERANCE"]:
                        if state == LOCKED:
                            lol_set = 1
                        to_search = True
                    elif state == LOCKED:
                        if abs(phase_sum) > C["LOCK_PHASE_LIMIT"]:
                            lol_set = 1
                            to_search = True
                        else:
                            nxt["phase_sum"] = phase_sum
                    elif self.window_marked:
                        nxt["good_windows"] = 0
                    elif (self.good_windows + 1 >= C["LOCK_WINDOWS"]
                          and abs(self.window_error + error) <= C["LOCK_TOLERANCE"]):
                        nxt.update(state=LOCKED, lock=1, attempts=0, good_windows=0, phase_sum=0)
                    else:
                        nxt.update(good_windows=min(self.good_windows + 1, C["LOCK_WINDOWS"] - 1),
                                   window_error=error)

            if to_search:
                if self.attempts == C["SEARCH_ATTEMPTS"]:
                    to_fail = True
                else:
                    nxt.update(state=SEARCH, attempts=self.attempts + 1, timer=0, trial=0, result=0,
                               band=64, code_fine=C["START_FINE"], lock=0, moving=0, probing=0,
                               returning=0)
                    run = 0
                    servo = 0
                    load = 0

            # the codes stay where the failure found them
            if to_fail:
                nxt.update(state=FAIL, cal_fail=1, lock=0, band=self.band, code_fine=fine_out, moving=0,
                           probing=0, returning=0)
                run = 0
                servo = 0
                load = 0
                band_step_write = 0

        # loop filter, with the tracking gains held before this edge
        request = filter_edge(self.filter, int(early_captured) & 1, run, gear, self.track_beta, self.track_alpha,
                              load, load_fine, hold_integral, servo, values["SERVO"] & 0xFF, self.servo_gear)
        if request:
            beta = int(servo_beta(self.track_beta, self.beta_counted, request, self.servo_gear))
            nxt.update(track_beta=beta, track_alpha=int(tracking_alpha(beta, values["TRACK_GEAR"])))
        if window_ended(self.filter) and "servo_gear" not in nxt:
            nxt["servo_gear"] = int(servo_gear_next(self.servo_gear))

        # bus writes, then the sequencer's own register updates
        lol_clear = 0
        for name, value in self.pending:
            if name == "STATUS":
                lol_clear |= (value >> 1) & 1
            elif name in WRITABLE and not (name == "BAND_STEP" and (band_step_write or band_guess_write)):
                self._store(name, value)
        self.pending = []
        if band_step_write:
            values["BAND_STEP"] = learned & 0x3FF
        elif band_guess_write:
            values["BAND_STEP"] = self.divided_guess
        self.lol = int(lol_set or (self.lol and not lol_clear))

        for name, value in nxt.items():
            setattr(self, name, value)
        self.gear = gear
        return self.outputs()
