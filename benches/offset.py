# ---------------------------------------------------------------------------
# offset.py : slicer input offset over fixed mismatch seeds
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice
from freda.slicing import front_deck, front_thresholds, mismatched_slicers

SAMPLES = 100
BATCH = 25


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def batch_offsets(header, netlist, folder, seeds, vdd):
    """Input offset in V of the slicer copies at SEEDS, each behind its own tap and TIA."""
    subckts, instances = mismatched_slicers(netlist.read_text(), seeds)
    name = f"batch_{seeds[0]}"
    spice.run(front_deck(header, netlist, instances, name, extra=subckts), name, folder)
    return front_thresholds(folder, name, seeds, vdd)


def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    vdd = spice.corner()["vdd"]
    offsets = []
    for first in range(0, SAMPLES, BATCH):
        offsets += batch_offsets(header, netlist, folder, list(range(first, min(first + BATCH, SAMPLES))), vdd)
    offsets_mv = np.array(offsets) * 1e3
    print(f"samples = {offsets_mv.size}")
    print(f"sigma_mv = {np.std(offsets_mv, ddof=1):.4f}")
    print(f"mean_mv = {np.mean(offsets_mv):.4f}")
    print(f"worst_mv = {np.max(np.abs(offsets_mv)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
