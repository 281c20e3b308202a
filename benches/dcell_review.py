# ---------------------------------------------------------------------------
# dcell_review.py : delay cell figures for review faults R2 and R4
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice, views

CODES = range(64)
BAND_GHZ = (2.0, 4.0, 8.0)

REVIEW_CODES = (0, 32, 63)
REVIEW_DELAYS_PS = (50.0, 62.5, 75.0)


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def step_ratio(delays):
    """Largest step between adjacent codes over the mean step."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a finite 1-D array of at least two codes")
    mean = (delays[-1] - delays[0]) / (delays.size - 1)
    if mean <= 0:
        raise ValueError("delay does not rise over the code")
    return float(np.diff(delays).max() / mean)


def nearest_codes(delays, targets=REVIEW_DELAYS_PS):
    """Code whose delay is closest to each target; a target outside the covered range raises."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a finite 1-D array of at least two codes")
    codes = []
    for target in targets:
        if not delays.min() <= target <= delays.max():
            raise ValueError(f"{target} ps is outside the covered {delays.min():.2f} to {delays.max():.2f} ps")
        codes.append(int(np.argmin(np.abs(delays - target))))
    return codes


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(kind):
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()

    start = views.bias_operating_point(header, netlist, folder)
    print(f"bias view: loop {start['loop_ua']:.2f} uA a branch, vfoot {start['node_vfoot']:.4f} V")
    print(f"loads: a tap cell on each of the {views.CELLS + 1} line nodes, tap {views.MAIN_TAP} at +15 into the TIA")

    log, band, gain_dc, gain_8 = views.line_sweep(header, netlist, folder, CODES, start, "review_line")
    current = spice.measures(log, ["i(vdd)"])["i(vdd)"]
    table = band[:, 1]

    if kind == "r2":
        for code in REVIEW_CODES:
            print(f"delay_{code}_ps = {table[code]:.3f}")
        print(f"step_ratio = {step_ratio(table):.3f}")
    else:
        for target, code in zip(REVIEW_DELAYS_PS, nearest_codes(table)):
            label = f"{target:g}".replace(".", "p")
            print(f"code for {target} ps: {code}")
            print(f"gain8_{label}_db = {gain_8[code] - gain_dc[code]:.3f}")
            for column, freq in enumerate(BAND_GHZ):
                print(f"delay{freq:g}g_{label}_ps = {band[code, column]:.3f}")
        print(f"current_ma = {-current * 1e3 / views.CELLS:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("r2", "r4"):
        print("usage: dcell_review.py r2|r4")
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (spice.SimulationError, ValueError) as failure:
        print(f"dcell review bench failed: {failure}")
        sys.exit(1)
