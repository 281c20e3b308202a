# ---------------------------------------------------------------------------
# run_logic.py : runner of the cocotb logic bench on Icarus
# ---------------------------------------------------------------------------
"""Builds the RTL with the harness, runs the cases and prints failures and cases."""

import argparse
import ast
import importlib
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from freda import cpu  # noqa: E402,F401  prints the CPU figures at exit under signoff

TB = ROOT / "tb"
RTL_ORDER = ["gearbox", "prbs_gen", "prbs_chk", "dll", "lms", "dlev", "seq", "regs", "top"]


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in RTL_ORDER] + [TB / "harness.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing sources: " + ", ".join(missing))
    return files


def declared_tests(module):
    tree = ast.parse((TB / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                if "cocotb.test" in ast.unparse(decorator):
                    names.append(node.name)
    return names


def simulate(module, work, extra_env=None, testcase=None):
    """Build and run one cocotb module; returns the path of its results.xml."""
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="harness", build_dir=work / "sim_build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    env = {"COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING", "PYTHONPATH": os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    env.update(extra_env or {})
    return runner.test(test_module=module, hdl_toplevel="harness", build_dir=work / "sim_build",
                       test_dir=work, extra_env=env, testcase=testcase, seed=1,
                       results_xml=str(work / "results.xml"))


def xml_outcomes(path):
    outcomes = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    return outcomes


def summarise(expected, outcomes, records):
    """Case lines and the failure count; a case passes only when cocotb and its own record agree."""
    lines = []
    failures = 0
    for name in expected:
        entry = records.get(name)
        passed = bool(outcomes.get(name, False) and entry is not None and entry["passed"])
        if entry is None:
            reason = "no result recorded, the case did not finish"
        else:
            reason = f"{entry['reason']}, {entry.get('seconds', 0)} s"
        lines.append(f"case {name}: {'pass' if passed else 'fail'} ({reason})")
        failures += not passed
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", default=None, help="run one case only")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    results = work / "cases.jsonl"
    if results.exists():
        results.unlink()

    started = time.time()
    expected = declared_tests("logic_cases")
    if args.case:
        expected = [name for name in expected if name == args.case]
    if not expected:
        print("no cases to run")
        return 2
    plant = os.environ.get("LOGIC_PLANT", "model.plant")
    print(f"plant {plant}, {len(expected)} cases")
    try:
        sys.path[:0] = [str(TB), str(ROOT)]
        importlib.import_module(plant).Slice
        bench = importlib.import_module("logic_bench")
        tables = [bench.table_for(corner) for corner in ("tt", "ss", "ff")]
    except (ImportError, AttributeError) as error:
        print(f"logic bench could not run: plant {plant} is not importable ({error})")
        return 2
    except FileNotFoundError as error:
        print(f"logic bench could not run: {error}")
        return 2
    if plant != "standin_plant":
        print("tables " + ", ".join(str(table) for table in tables))
    try:
        xml = simulate("logic_cases", work, {"LOGIC_RESULTS": str(results)}, testcase=args.case)
        outcomes = xml_outcomes(xml)
    except Exception as error:
        print(f"logic bench could not run: {error}")
        return 2

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry

    lines, failures = summarise(expected, outcomes, records)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"cases = {len(expected)}")
    print(f"run time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
