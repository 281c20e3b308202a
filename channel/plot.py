#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py : SDD21 of the channel network and its ladder
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import matplotlib                                          # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                            # noqa: E402
import numpy as np                                         # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import ladder, rlgc, verify                   # noqa: E402


def main(path=ROOT / "doc" / "plots" / "channel_loss.png"):
    folder = (ROOT / "build" / "channel_plot").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fitted = ladder.fit_ladder()
    ladder.write_ladder(folder / "channel.sp", fitted)
    freq, simulated = verify.ladder_sweep(folder)
    network_db = 20 * np.log10(np.abs(rlgc.sdd21(freq)))
    ladder_db = 20 * np.log10(np.abs(simulated))
    loss_8g = -float(np.interp(rlgc.F_NYQUIST, freq, ladder_db))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(freq / 1e9, network_db, label="RLGC network (scikit-rf)", linewidth=2)
    axis.semilogx(freq / 1e9, ladder_db, "--", label=f"ngspice ladder, {fitted.sections} sections + T line")
    axis.axvline(8, color="grey", linewidth=0.8)
    axis.annotate(f"loss {loss_8g:.2f} dB at 8 GHz", (8, -loss_8g), xytext=(0.3, -30),
                  arrowprops={"arrowstyle": "->", "color": "grey"})
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("SDD21 (dB)")
    axis.set_title("Host channel, 100 ohm ports, pads excluded")
    axis.set_ylim(-60, 2)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"loss_db_8ghz = {loss_8g:.3f}")
    print(f"plot = {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
