import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^\s*Error\b|fatal|aborted|Too many iterations|timestep too small", re.M | re.I)


class SpiceError(RuntimeError):
    pass


def ngspice(folder, deck_name, environment, timeout):
    """Run ngspice in batch on a deck in its folder.

    Returns the log and the CPU seconds that the run took. Any error line in the log fails the run.
    """
    log_path = Path(folder) / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        stopped = threading.Event()
        timer = threading.Timer(timeout, lambda: (stopped.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if stopped.is_set():
        raise SpiceError(f"ngspice in {folder} was stopped after {timeout} s")
    text = log_path.read_text()
    if process.returncode != 0 or FAILED.search(text):
        raise SpiceError(f"ngspice failed in {folder}, see {log_path.name}")
    return text, usage.ru_utime + usage.ru_stime

