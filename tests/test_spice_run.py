"""Runs that count their own CPU, and the pool that runs them side by side."""

import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import spice_run  # noqa: E402

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def run(tmp_path, code, limit_s=None):
    with open(tmp_path / "log", "w") as log:
        return spice_run.run_counted([sys.executable, "-c", code], tmp_path, log, limit_s)


def test_a_busy_run_counts_its_cpu_and_a_sleeping_one_none(tmp_path):
    code, cpu = run(tmp_path, BUSY.format(seconds=0.6))
    assert code == 0
    # the interpreter's start adds a little; a factor of two either way fails
    assert 0.6 <= cpu < 1.2
    code, cpu = run(tmp_path, "import time; time.sleep(0.6)")
    assert code == 0 and cpu < 0.3


def test_the_exit_code_and_the_output_are_kept(tmp_path):
    code, _ = run(tmp_path, "import sys; print('said'); sys.exit(3)")
    assert code == 3
    assert (tmp_path / "log").read_text() == "said\n"


def test_runs_side_by_side_each_count_only_their_own(tmp_path):
    folders = [tmp_path / "a", tmp_path / "b"]
    for folder in folders:
        folder.mkdir()
    lengths = [0.8, 0.3]
    counted = spice_run.side_by_side(
        [lambda f=f, s=s: run(f, BUSY.format(seconds=s))[1] for f, s in zip(folders, lengths)], 2)
    assert counted[0] == pytest.approx(0.8, abs=0.3)
    assert counted[1] == pytest.approx(0.3, abs=0.25)


def test_a_run_past_its_limit_is_killed(tmp_path):
    started = time.monotonic()
    with pytest.raises(spice_run.RunTimeout):
        run(tmp_path, "import time; time.sleep(30)", limit_s=0.5)
    assert time.monotonic() - started < 5


def test_results_come_in_the_order_of_the_calls():
    def later(value, wait):
        time.sleep(wait)
        return value
    calls = [lambda: later(1, 0.3), lambda: later(2, 0.0), lambda: later(3, 0.1)]
    assert spice_run.side_by_side(calls, 3) == [1, 2, 3]
    assert spice_run.side_by_side([], 3) == []


class Stall(RuntimeError):
    pass


def raiser(error):
    def call():
        raise error
    return call


def test_the_first_error_is_raised_and_a_late_kind_only_alone():
    with pytest.raises(ValueError, match="first"):
        spice_run.side_by_side([lambda: 1, raiser(ValueError("first")), raiser(KeyError("second"))], 2)
    # a stall in the first call gives way to another error in either order
    with pytest.raises(ValueError):
        spice_run.side_by_side([raiser(Stall("stall")), raiser(ValueError("other"))], 2, last=(Stall,))
    with pytest.raises(ValueError):
        spice_run.side_by_side([raiser(ValueError("other")), raiser(Stall("stall"))], 2, last=(Stall,))
    with pytest.raises(Stall):
        spice_run.side_by_side([lambda: 1, raiser(Stall("stall"))], 2, last=(Stall,))


def test_runs_wait_for_a_core_of_the_pool(tmp_path, monkeypatch):
    monkeypatch.setenv("OKAPI_CORES_DIR", str(tmp_path / "cores"))
    folders = [tmp_path / "a", tmp_path / "b"]
    for folder in folders:
        folder.mkdir()
    calls = [lambda f=f: run(f, "import time; time.sleep(0.5)") for f in folders]

    # one core: the second run waits for the first
    monkeypatch.setenv("OKAPI_CORES", "1")
    started = time.monotonic()
    spice_run.side_by_side(calls, 2)
    assert time.monotonic() - started >= 1.0

    # two cores: both at once
    monkeypatch.setenv("OKAPI_CORES", "2")
    started = time.monotonic()
    spice_run.side_by_side(calls, 2)
    assert time.monotonic() - started < 0.95


def test_a_core_taken_elsewhere_is_waited_for(tmp_path, monkeypatch):
    import fcntl
    monkeypatch.setenv("OKAPI_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("OKAPI_CORES", "1")
    (tmp_path / "cores").mkdir()
    with open(tmp_path / "cores" / "core0", "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        pool = spice_run.ThreadPoolExecutor(1)
        future = pool.submit(run, tmp_path, "pass")
        time.sleep(0.6)
        assert not future.done()
        fcntl.flock(held, fcntl.LOCK_UN)
    assert future.result(timeout=10)[0] == 0
    pool.shutdown()


@pytest.mark.parametrize("value", ["0", "two", "-1", ""])
def test_a_garbled_core_count_fails(monkeypatch, value):
    monkeypatch.setenv("OKAPI_CORES", value)
    with pytest.raises(ValueError):
        spice_run.core_count()
