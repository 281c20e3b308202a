# ---------------------------------------------------------------------------
# cpu.py : CPU figures of a bench and its ngspice runs
# ---------------------------------------------------------------------------
import atexit
import os
import resource
import threading
from pathlib import Path

_lock = threading.Lock()
_ngspice = {"seconds": 0.0, "runs": 0}
_runs = {}


def process_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def record(name, folder, seconds, wall):
    """Book one ngspice run: in this bench's totals, and as a line of FOLDER/cpu.tsv."""
    folder = Path(folder).resolve()
    with _lock:
        _ngspice["seconds"] += seconds
        _ngspice["runs"] += 1
        _runs[(str(folder), name)] = seconds
        with open(folder / "cpu.tsv", "a") as ledger:
            ledger.write(f"{name}\t{seconds:.2f}\t{wall:.2f}\n")


def run_seconds(name, folder):
    """CPU seconds of the last ngspice run NAME booked in FOLDER."""
    key = (str(Path(folder).resolve()), name)
    if key not in _runs:
        raise KeyError(f"no ngspice run {name} in {key[0]}")
    return _runs[key]


def report():
    """Lines that give the bench's CPU seconds in all and those of its ngspice runs."""
    return [f"cpu_s = {process_seconds():.1f}",
            f"ngspice_cpu_s = {_ngspice['seconds']:.1f}",
            f"ngspice_runs = {_ngspice['runs']}"]


def _print_report():
    print("\n".join(report()), flush=True)


# Under signoff every bench that imports this module prints its CPU figures when it exits, failed or not,
# for the CPU table of a whole run.
if os.environ.get("SIGNOFF_DIR"):
    atexit.register(_print_report)
