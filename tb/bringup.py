# ---------------------------------------------------------------------------
# bringup.py : one normal bring-up of the logic on a model table
# ---------------------------------------------------------------------------
"""Runs the RTL in cocotb on Icarus around the plant of one table and writes the result as JSON."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_logic  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="JSON table written by the model")
    parser.add_argument("--out", required=True, help="result file")
    parser.add_argument("--pattern", default="prbs7", choices=["prbs7", "prbs31"])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=None, help="simulation folder (default: logic_bringup beside --out)")
    args = parser.parse_args()

    table = Path(args.table).resolve()
    out = Path(args.out).resolve()
    if not table.is_file():
        print(f"bring-up could not run: table {table} is missing")
        return 2
    if out.exists():
        out.unlink()
    work = Path(args.work).resolve() if args.work else out.parent / "logic_bringup"
    env = {"LOGIC_TABLE": str(table), "LOGIC_OUT": str(out), "LOGIC_PATTERN": args.pattern,
           "LOGIC_SEED": str(args.seed)}
    try:
        run_logic.simulate("bringup_cocotb", work, env)
    except Exception as error:
        print(f"bring-up could not run: {error}")
        return 2
    if not out.is_file():
        print(f"bring-up could not run: no result, see {work}")
        return 2
    result = json.loads(out.read_text())
    print(f"state {result['state']}, bring-up {result['bringup_us']} us, dcode_rep {result['dcode_rep']}, "
          f"dcode_main {result['dcode_main']}, taps {result['taps']}, dlev {result['dlev']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
