"""ngspice runs that count their own CPU time, so that runs side by side in
threads each report only their own, and a pool to run them side by side."""

import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

POLL_S = 0.2


class RunTimeout(RuntimeError):
    pass


def run_counted(argv, cwd, stdout, limit_s=None):
    """Run argv with stdout and stderr to the open file stdout; return its exit
    code and CPU seconds (user and system, from wait4). With limit_s, a run
    still going after that many seconds is killed and raises RunTimeout."""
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
