# ---------------------------------------------------------------------------
# plot_lane_eye.py : slicer-input eye of a transistor lane run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from freda import measure, plots, tx


def main(run, corner, output):
    saved = Path(run) / "lane_eye.npz"
    if not saved.exists():
        raise FileNotFoundError(f"{saved} is missing; run the lane bench first")
    data = np.load(saved)
    time, diff, t0, bits = data["time"], data["diff"], float(data["t0"]), data["bits"]
    first_bit, checked = int(data["first_bit"]), int(data["checked"])
    eye = measure.eye(time, diff, tx.UI, t0, first_bit, checked, bits=bits)
    first = t0 + first_bit * tx.UI
    title = f"Schematic lane, {corner}: {eye.height * 1e3:.0f} mV, {eye.width:.2f} UI, {checked} bits"
    plots.eye_plot(time, diff, tx.UI, t0, output, title, t_start=first, t_stop=first + checked * tx.UI,
                   phase=eye.phase)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lane_eye.py RUN_FOLDER CORNER PNG")
    main(*sys.argv[1:])
