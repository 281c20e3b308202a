#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py : channel bench, loss and pulse check of the ladder
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import verify                                # noqa: E402
from freda import cpu  # noqa: E402,F401  prints the CPU figures at exit under signoff


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "channel")).resolve()
    figures = verify.check(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
