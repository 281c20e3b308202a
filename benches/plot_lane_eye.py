# ---------------------------------------------------------------------------
# plot_lane_eye.py : slicer-input eye of a transistor lane run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from freda import measure, plots, tx             # noqa: E402
import lane                                      # noqa: E402


def main(run, corner, output):
    saved = Path(run) / "lane_eye.npz"
    if not saved.exists():
        raise FileNotFoundError(f"{saved} is missing; run the lane bench first")
    data = np.load(saved)
    time, diff, t0, bits = data["time"], data["diff"], float(data["t0"]), data["bits"]
    eye = measure.eye(time, diff, tx.UI, t0, lane.FLIGHT_BITS, lane.CHECKED_BITS, bits=bits)
    first = t0 + lane.FLIGHT_BITS * tx.UI
    title = (f"Schematic lane, {corner}: {eye.height * 1e3:.0f} mV, {eye.width:.2f} UI, "
             f"{lane.CHECKED_BITS} bits")
    plots.eye_plot(time, diff, tx.UI, t0, output, title, t_start=first,
                   t_stop=first + lane.CHECKED_BITS * tx.UI, phase=eye.phase)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lane_eye.py RUN_FOLDER CORNER PNG")
    main(*sys.argv[1:])
