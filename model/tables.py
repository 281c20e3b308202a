# ---------------------------------------------------------------------------
# tables.py : committed model tables and their agreement with a run
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "lane"

# Block runs repeat exactly on one machine, so a table entry moves only when a cell, a deck or the
# model's fit changes. The tolerance leaves room for the last printed digit and for another host's
# floating point, and is far below any figure's margin.
RELATIVE = 1e-4
ABSOLUTE = 1e-9
IGNORED = {"generated_by"}


class TableError(Exception):
    pass


def path(corner_name, folder=CASES):
    return Path(folder) / f"model_{corner_name}.json"


def read(corner, folder=CASES, exact=True):
    """The committed table of CORNER (a corner dict of freda.spice.corner), which must exist and have been
    fitted at exactly this corner's values, or with EXACT false at a point of the same corner name."""
    where = path(corner["name"], folder)
    try:
        table = json.loads(where.read_text())
    except FileNotFoundError:
        raise TableError(f"no committed model table {where}; run make model-tables") from None
    except json.JSONDecodeError as failure:
        raise TableError(f"{where} is not a table: {failure}") from None
    if not isinstance(table, dict) or "corner" not in table:
        raise TableError(f"{where} holds no corner")
    if table["corner"] != corner and (exact or table["corner"].get("name") != corner["name"]):
        raise TableError(f"{where} was fitted at {table['corner']}, not at {corner}")
    return table


def changed_entries(fresh, committed, relative=RELATIVE, absolute=ABSOLUTE, prefix=""):
    """Names of the entries of FRESH that differ from COMMITTED: a number beyond the tolerance, any other
    value that is not equal, a list of another length, and an entry that only one of them holds."""
    if isinstance(fresh, dict) and isinstance(committed, dict):
        changed = []
        for key in sorted(set(fresh) | set(committed)):
            if not prefix and key in IGNORED:
                continue
            name = f"{prefix}{key}"
            if key not in fresh or key not in committed:
                changed.append(name)
            else:
                changed += changed_entries(fresh[key], committed[key], relative, absolute, f"{name}.")
        return changed
    name = prefix.rstrip(".") or "table"
    if isinstance(fresh, list) and isinstance(committed, list):
        if len(fresh) != len(committed):
            return [name]
        changed = []
        for index, (new, old) in enumerate(zip(fresh, committed)):
            changed += changed_entries(new, old, relative, absolute, f"{name}[{index}].")
        return changed
    numbers = (int, float)
    if (isinstance(fresh, numbers) and isinstance(committed, numbers)
            and not isinstance(fresh, bool) and not isinstance(committed, bool)):
        if not (np.isfinite(fresh) and np.isfinite(committed)):
            raise TableError(f"{name} is not finite")
        return [] if abs(fresh - committed) <= absolute + relative * abs(committed) else [name]
    return [] if fresh == committed else [name]
