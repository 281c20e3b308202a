# ---------------------------------------------------------------------------
# corners_crossed.py : block benches at crossed corners, outside CI
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "corners"
MODELS = "asap7/models/ngspice/7nm_{process}.pm"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# Passives keep the values of their own process corner unless the crossing is about the passives.
CROSSINGS = {
    "ss_cold":        {"process": "SS", "vdd": 0.665, "temp": -10, "rscale": 1.15, "cscale": 1.10},
    "ff_hot_low":     {"process": "FF", "vdd": 0.665, "temp": 110, "rscale": 0.85, "cscale": 0.90},
    "ss_fast_rc":     {"process": "SS", "vdd": 0.665, "temp": 110, "rscale": 0.85, "cscale": 0.90},
    "ff_slow_rc":     {"process": "FF", "vdd": 0.735, "temp": -10, "rscale": 1.15, "cscale": 1.10},
}

FIELDS = ["crossing", "bench", "status", "seconds", "figure", "value"]
BENCHES = ["ctle", "ctle_r5", "boost", "bias", "ffe", "slicer", "clocks", "offset", "replica", "demux"]


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def bench_table():
    """Command, cells and time allowance of every bench in the block configurations."""
    table = {}
    for path in sorted((ROOT / "signoff" / "blocks").glob("*.toml")):
        with path.open("rb") as handle:
            for bench in tomllib.load(handle).get("bench", []):
                cells = bench.get("cell", [])
                table[bench["name"]] = {
                    "command": bench["command"],
                    "cells": [cells] if isinstance(cells, str) else list(cells),
                    "minutes": bench.get("minutes", 30),
                }
    return table


def header_text(name, crossing, pdk_root):
    models = Path(pdk_root) / MODELS.format(process=crossing["process"])
    if not models.is_file():
        raise FileNotFoundError(f"model file {models} is missing")
    return "\n".join([
        f"* {name}",
        f".include {models}",
        ".option seed=1",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
        f".param rscale={crossing['rscale']}",
        f".param cscale={crossing['cscale']}",
        ".param dlwire=1",
        "",
    ])


def netlist_text(cells):
    parts = ["* cells of the bench"]
    for cell in cells:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"netlist {path} is missing; run make netlist")
        parts.append(f"* {cell}\n" + path.read_text())
    return "\n".join(parts) + "\n"


def spiceinit_text(pdk_root):
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {pdk_root}/asap7/models/osdi/bsimcmg.osdi",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        "",
    ])


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
def run_one(crossing_name, bench_name, bench, pdk_root):
    crossing = CROSSINGS[crossing_name]
    folder = OUTPUT / crossing_name / bench_name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / "header.spice").write_text(header_text(crossing_name, crossing, pdk_root))
    (folder / "cells.spice").write_text(netlist_text(bench["cells"]))
    spice_folder = OUTPUT / "spice"
    spice_folder.mkdir(parents=True, exist_ok=True)
    (spice_folder / ".spiceinit").write_text(spiceinit_text(pdk_root))

    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_CORNER": crossing_name,
        "SIGNOFF_PROCESS": crossing["process"].lower(),
        "SIGNOFF_VDD": str(crossing["vdd"]),
        "SIGNOFF_TEMP": str(crossing["temp"]),
        "SIGNOFF_RSCALE": str(crossing["rscale"]),
        "SIGNOFF_CSCALE": str(crossing["cscale"]),
        "SIGNOFF_DLWIRE": "1",
        "SIGNOFF_SEED": "",
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SPICE_USERINIT_DIR": str(spice_folder),
        "OPENBLAS_NUM_THREADS": "1",
    })
    start = time.monotonic()
    # own process group, so that a run past its allowance takes its ngspice with it
    process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=bench["minutes"] * 60)
        status = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        status = "timeout"
    seconds = time.monotonic() - start
    (folder / "command.log").write_text(output)
    figures = [match.groups() for match in map(VALUE.match, output.splitlines()) if match]
    rows = [{"crossing": crossing_name, "bench": bench_name, "status": status, "seconds": f"{seconds:.0f}",
             "figure": name, "value": value} for name, value in figures or [("", "")]]
    with (folder / "result.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{crossing_name} {bench_name}: status {status}, {seconds:.0f} s", flush=True)
    return crossing_name, bench_name, status, seconds, figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="block benches at crossed corners")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--minutes", type=float, help="allowance of each run, below the bench's own")
    options = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    table = bench_table()
    missing = [name for name in BENCHES if name not in table]
    if missing:
        sys.exit(f"benches missing from signoff/blocks: {', '.join(missing)}")

    if options.minutes:
        for bench in table.values():
            bench["minutes"] = min(bench["minutes"], options.minutes)
    runs = [(crossing, bench) for crossing in options.crossing or CROSSINGS for bench in options.bench or BENCHES]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(lambda run: run_one(run[0], run[1], table[run[1]], pdk_root), runs))

    failed = 0
    for crossing, bench, status, seconds, figures in results:
        failed += status != 0
        print(f"{crossing:12s} {bench:10s} {'ran' if status == 0 else f'FAILED ({status})'} in {seconds:.0f} s")
        for name, value in figures:
            print(f"    {name} = {value}")

    # summary of every run folder, earlier calls included
    summary = OUTPUT / "results.csv"
    with summary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for path in sorted(OUTPUT.glob("*/*/result.csv")):
            with path.open() as part:
                writer.writerows(csv.DictReader(part))
    print(f"results in {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
