"""ngspice runs that count their own CPU time, so that runs side by side in
threads each report only their own, and a pool to run them side by side.

Every run first takes one of the machine's cores, a lock file of its own, and
waits while all are taken. signoff runs several benches at once and each bench
may start runs side by side, so the cores are shared once, here: a bench whose
neighbours have ended gets their cores, and the machine never runs more ngspice
processes than it has cores.
"""

import fcntl
import os
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.2


class RunTimeout(RuntimeError):
    pass


def core_count():
    """Cores shared by the runs: OKAPI_CORES where set, else the cores this process may use."""
    value = os.environ.get("OKAPI_CORES")
    if value is None:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"OKAPI_CORES is {value!r}, not a whole number of at least 1")
    return int(value)


def cores_folder():
    return Path(os.environ.get("OKAPI_CORES_DIR") or Path(tempfile.gettempdir()) / "okapi-quad-cores")


@contextmanager
def core():
    """Hold one core of the machine's pool for the time of the block."""
    folder = cores_folder()
    folder.mkdir(parents=True, exist_ok=True)
    count = core_count()
    while True:
        for index in range(count):
            handle = open(folder / f"core{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)


def run_counted(argv, cwd, stdout, limit_s=None):
    """Run argv with stdout and stderr to the open file stdout, on a core of the
    pool; return its exit code and CPU seconds (user and system, from wait4).
    With limit_s, a run still going after that many seconds is killed and
    raises RunTimeout."""
    with core():
        return _run(argv, cwd, stdout, limit_s)


def _run(argv, cwd, stdout, limit_s):
    process = subprocess.Popen(argv, cwd=cwd, stdout=stdout, stderr=subprocess.STDOUT)
    started = time.monotonic()
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if limit_s is None else os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() - started > limit_s:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise RunTimeout(f"{argv[-1]} ran past {limit_s} s")
        time.sleep(POLL_S)


def side_by_side(calls, workers, last=()):
    """Each call (a function of no argument) in a thread, at most `workers`
    at once; their results in order. Once all have ended, the first error in
    the order of the calls is raised, but an error of a type in `last` only
    where no other call failed otherwise."""
    if not calls:
        return []
    with ThreadPoolExecutor(max(1, min(workers, len(calls)))) as pool:
        futures = [pool.submit(call) for call in calls]
    errors = [future.exception() for future in futures if future.exception() is not None]
    errors.sort(key=lambda error: isinstance(error, tuple(last)))
    if errors:
        raise errors[0]
    return [future.result() for future in futures]
