# ---------------------------------------------------------------------------
# spice.py : ngspice runs for FREDA benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import cpu

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# corner
# ---------------------------------------------------------------------------
def corner():
    """Corner values of this run, from signoff's environment, else typical for design runs."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", 0.7)),
        "temp": float(env.get("SIGNOFF_TEMP", 25)),
        "rscale": float(env.get("SIGNOFF_RSCALE", 1.0)),
        "cscale": float(env.get("SIGNOFF_CSCALE", 1.0)),
        "dlwire": float(env.get("SIGNOFF_DLWIRE", 1)),
    }


def header_and_netlist():
    """Paths of the corner header and the cell netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff") from None


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def pool_size(wanted):
    """ngspice runs a bench may hold at once. signoff gives each command bench one core and runs as many
    benches as there are cores, so under signoff a bench runs one at a time; elsewhere WANTED."""
    if isinstance(wanted, bool) or not isinstance(wanted, int) or wanted < 1:
        raise ValueError(f"a pool needs a whole number of runs, not {wanted!r}")
    return 1 if os.environ.get("SIGNOFF_DIR") else wanted


# ---------------------------------------------------------------------------
# CPU figures
# ---------------------------------------------------------------------------
def run_cpu(name, folder=None):
    """CPU seconds of the last ngspice run NAME in FOLDER."""
    try:
        return cpu.run_seconds(name, folder or run_folder())
    except KeyError as missing:
        raise SimulationError(str(missing).strip("'\"")) from None


def analysis_split(log_text):
    """Shares of an ngspice run's analysis time (from rusage all) spent before and in its transient: the
    operating point and set-up, then the time steps."""
    found = {}
    for key, pattern in (("total", r"Total analysis time \(seconds\)"), ("tran", r"Transient analysis time")):
        match = re.search(rf"(?m)^\s*{pattern}\s*=\s*({NUMBER})\s*$", log_text)
        if not match:
            raise SimulationError(f"the log gives no '{pattern.replace(chr(92), '')}' line; run rusage all after the transient")
        found[key] = float(match[1])
    if not 0 < found["tran"] <= found["total"]:
        raise SimulationError(f"transient time {found['tran']} s does not lie within the total {found['total']} s")
    return 1 - found["tran"] / found["total"], found["tran"] / found["total"]


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def run(deck_text, name, folder=None):
    """Write deck NAME.sp, run ngspice in batch on one thread and return the log text.

    A run that prints an error, stops early or never reaches the end of its control block raises,
    because ngspice can exit with code 0 after an aborted analysis. A singular-matrix warning that
    gmin stepping recovers from is not a failure."""
    folder = Path(folder or run_folder())
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if ".endc" in deck_text and "echo freda_run_complete" not in deck_text:
        deck_text = deck_text.replace(".endc", "echo freda_run_complete\n.endc", 1)
    deck.write_text(deck_text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "spice"))
    # stderr goes to a file of its own, because ngspice's notes there can land inside a half-flushed line of
    # its printed values, and is appended to the log after the run
    notes = folder / f"{name}.err"
    started = time.monotonic()
    with open(log, "w") as output, open(notes, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output,
                                   stderr=errors, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu.record(name, folder, usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    text = log.read_text(errors="replace") + "\n" + notes.read_text(errors="replace")
    log.write_text(text)
    notes.unlink()
    failures = [line for line in text.splitlines()
                if re.search(r"(?i)\berror\b|doAnalyses|simulation interrupted|aborted|timestep too small|non-existent node", line)
                and "no error" not in line.lower()]
    if process.returncode != 0 or failures or "freda_run_complete" not in text:
        detail = "; ".join(failures[:3]) or f"exit {process.returncode}, no end of run in the log"
        raise SimulationError(f"{deck.name}: {detail} (log {log})")
    return text


def measures(log_text, names):
    """Values printed by .meas or print as 'name = value'. A missing or failed measure raises, and so does a
    value run into other text."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?=[\s,]|$)", log_text)
        if not match:
            raise SimulationError(f"measure {name} missing or failed")
        found[name] = float(match[1])
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors. wrdata writes x and y for every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    result = {"x": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1]
    return result


def read_wrdata_ac(path, columns):
    """Read an ngspice wrdata file of complex AC vectors: frequency, real and imaginary part for every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(columns)} complex vectors")
    result = {"frequency": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return result
