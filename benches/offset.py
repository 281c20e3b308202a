# ---------------------------------------------------------------------------
# offset.py : slicer input offset over fixed mismatch seeds
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice
from freda.slicing import (clock_lines, clock_source, load_lines, subckt_text, track_time, tracked_threshold,
                           tracker_lines, with_mismatch)

SAMPLES = 100
BATCH = 25


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def batch_deck(header, subckts, tags):
    body = [f"slicer offset batch {tags[0]} to {tags[-1]}", f".include {header}"]
    body += subckts
    body += ["VDD vdd 0 {vdd}", clock_source()]
    for tag in tags:
        body.append(clock_lines(tag))
        body.append(tracker_lines(tag, 0.0))
        body.append(f"XS{tag} inp{tag} inn{tag} ck{tag} q{tag} qb{tag} 0 0 vdd 0 slicer_s{tag}")
        body.append(load_lines(tag))
    vectors = " ".join(f"v(acc{tag}) v(q{tag}) v(qb{tag})" for tag in tags)
    body.append(f""".option method=gear
.control
tran 1p {track_time():.4e}
wrdata batch_{tags[0]}.txt {vectors}
.endc
.end
""")
    return "\n".join(body)


def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    slicer = subckt_text(netlist.read_text(), "slicer")
    offsets = []
    for first in range(0, SAMPLES, BATCH):
        tags = list(range(first, min(first + BATCH, SAMPLES)))
        subckts = [with_mismatch(slicer, f"slicer_s{tag}", seed=tag) for tag in tags]
        spice.run(batch_deck(header, subckts, tags), f"batch_{first}", folder)
        columns = []
        for tag in tags:
            columns += [f"acc{tag}", f"q{tag}", f"qb{tag}"]
        data = spice.read_wrdata(folder / f"batch_{first}.txt", columns)
        for tag in tags:
            offsets.append(tracked_threshold(data["x"], data[f"acc{tag}"], data[f"q{tag}"], data[f"qb{tag}"]))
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
