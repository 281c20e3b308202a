# ---------------------------------------------------------------------------
# offsets.py : comparator offsets and thresholds over fixed seeds
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from freda import spice
from freda.slicing import (front_deck, front_thresholds, load_lines, mismatched_slicers, subckt_text, tracker_lines,
                           with_mismatch)

from . import decks

INPUT_CM      = 0.35
WARMUP        = 2
RAMP_SPAN     = 12e-3
RAMP_CYCLES   = 24


class OffsetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# tracker
# ---------------------------------------------------------------------------
def tracker(tag, period, first_step, ratio, last_step, start):
    """Successive approximation of a comparator's threshold over clock cycles, its input through 500 ohm a
    side and its outputs loaded by one inverter each."""
    return tracker_lines(tag, start, first_step, ratio, last_step, period) + load_lines(tag)


def clock(period):
    """Differential clock from a 50 ohm bench source, 15 ps edges, then one inverter pair a side as the
    clock buffer's last stage would give it."""
    ramp = 15e-12 / 0.6
    high = period / 2 - ramp
    return f"""VCKP ckps 0 PULSE(0 {{vdd}} 0 {ramp:.4e} {ramp:.4e} {high:.4e} {period:.4e})
VCKN ckns 0 PULSE({{vdd}} 0 0 {ramp:.4e} {ramp:.4e} {high:.4e} {period:.4e})
RCKP ckps ckp 50
RCKN ckns ckn 50
CCKP ckp 0 {{1f*cscale}}
CCKN ckn 0 {{1f*cscale}}
"""


def threshold(time, acc, q, qb, period, settle_cycles, average_cycles):
    """Threshold found by the tracker: mean input over the last AVERAGE_CYCLES cycles. Raises when the
    trace is missing or garbled, or when the last SETTLE_CYCLES decisions keep one sign, which means
    the threshold lies outside the search range."""
    time, acc, q, qb = (np.asarray(values, dtype=float) for values in (time, acc, q, qb))
    if time.ndim != 1 or time.size < 10 or not (time.size == acc.size == q.size == qb.size):
        raise OffsetError("tracker trace is empty or its columns differ in length")
    if not (np.all(np.isfinite(acc)) and np.all(np.isfinite(q - qb))) or np.any(np.diff(time) <= 0):
        raise OffsetError("tracker trace holds values that are not finite, or time that does not increase")
    end = time[-1]
    if end < (settle_cycles + 1) * period:
        raise OffsetError("tracker trace is shorter than the settling window")
    decisions = {np.sign(np.interp(end - (cycle + 0.95) * period, time, q - qb)) for cycle in range(settle_cycles)}
    if 0 in decisions or len(decisions) < 2:
        raise OffsetError("decisions keep one sign at the end: threshold outside the search range")
    return float(np.mean(acc[time >= end - average_cycles * period]))


def run_batch(header, body, tags, period, name, folder, cycles):
    deck = [f"* {name}", f".include {header}", "VDD vdd 0 {vdd}", clock(period), *body,
            ".option method=gear", ".control", f"tran 1p {(WARMUP + cycles) * period:.4e}",
            f"wrdata {name}.txt " + " ".join(f"v(acc{tag}) v(q{tag}) v(qb{tag})" for tag in tags),
            ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", name, folder)
    columns = [f"{kind}{tag}" for tag in tags for kind in ("acc", "q", "qb")]
    return spice.read_wrdata(Path(folder) / f"{name}.txt", columns)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def ramp_lines(tag, span, cycles, period):
    """Differential input that ramps from -SPAN to +SPAN over CYCLES clock cycles and back, through
    500 ohm a side, with the clock's rising edges halfway between the ramp's steps."""
    begin = WARMUP * period
    points = [(0.0, -span), (begin, -span), (begin + cycles * period, span), (begin + 2 * cycles * period, -span)]
    pwl = " ".join(f"{moment:.5e} {level:.5e}" for moment, level in points)
    return f"""VDIF{tag} dif{tag} 0 PWL({pwl})
BSP{tag} sp{tag} 0 V = {INPUT_CM} + v(dif{tag}) / 2
BSN{tag} sn{tag} 0 V = {INPUT_CM} - v(dif{tag}) / 2
RSP{tag} sp{tag} inp{tag} {{500*rscale}}
RSN{tag} sn{tag} inn{tag} {{500*rscale}}
CIP{tag} inp{tag} 0 {{1f*cscale}}
CIN{tag} inn{tag} 0 {{1f*cscale}}
CQ{tag} q{tag} 0 {{1f*cscale}}
CQB{tag} qb{tag} 0 {{1f*cscale}}
NLQP{tag} ql{tag} q{tag} vdd vdd pmos_lvt l=20n nfin=2
NLQN{tag} ql{tag} q{tag} 0 0 nmos_lvt l=20n nfin=2
NLBP{tag} qbl{tag} qb{tag} vdd vdd pmos_lvt l=20n nfin=2
NLBN{tag} qbl{tag} qb{tag} 0 0 nmos_lvt l=20n nfin=2
"""


def switching_points(time, level, q, qb, period, cycles):
    """Input levels at which the decision turns to 1 on the rising ramp and to 0 on the falling one,
    each the mean of the levels at the last decision before and the first after the change. The
    decision of a cycle is read at 0.9 of it, the level at its rising clock edge."""
    time, level, q, qb = (np.asarray(values, dtype=float) for values in (time, level, q, qb))
    if time.ndim != 1 or time.size < 10 or not (time.size == level.size == q.size == qb.size):
        raise OffsetError("ramp trace is empty or its columns differ in length")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(q - qb))) or np.any(np.diff(time) <= 0):
        raise OffsetError("ramp trace holds values that are not finite, or time that does not increase")
    edges = (WARMUP + np.arange(2 * cycles)) * period
    if edges[-1] + 0.9 * period > time[-1]:
        raise OffsetError("ramp trace ends before the last decision")
    decisions = np.interp(edges + 0.9 * period, time, q - qb) > 0
    levels = np.interp(edges, time, level)
    points = []
    for part, wanted in ((slice(0, cycles), True), (slice(cycles, 2 * cycles), False)):
        decided, seen = decisions[part], levels[part]
        if decided[0] == wanted or decided[-1] != wanted:
            raise OffsetError("the decision does not change over a ramp: offset outside the range")
        # A decision near the threshold can turn back once or twice, so the first and the last change
        # bracket the switching point.
        changes = np.flatnonzero((decided[1:] == wanted) & (decided[:-1] != wanted))
        first, last = changes[0], changes[-1]
        points.append((seen[first] + seen[last + 1]) / 2)
    return points[0], points[1]


def comparator_offsets(header, netlist, cell, seeds, period, folder, span=RAMP_SPAN, cycles=RAMP_CYCLES,
                       batch=25, step=1e-12):
    """Input offset and hysteresis in V of CELL (slicer or pd) at each of SEEDS, from a slow ramp up
    and down on batches of mismatched copies, STEP the largest time step. The offset is the mean of the
    two switching points."""
    text = subckt_text(Path(netlist).read_text(), cell)
    found = []
    for first in range(0, len(seeds), batch):
        tags = list(seeds[first:first + batch])
        body = []
        for tag in tags:
            body.append(with_mismatch(text, f"{cell}_s{tag}", seed=tag))
            body.append(ramp_lines(tag, span, cycles, period))
            if cell == "pd":
                body.append(f"X{tag} ckp ckn inp{tag} inn{tag} q{tag} qb{tag} vdd 0 pd_s{tag}")
            else:
                body.append(f"X{tag} inp{tag} inn{tag} ckp q{tag} qb{tag} 0 0 vdd 0 {cell}_s{tag}")
        name = f"{cell}_offset_{first}"
        deck = [f"* {name}", f".include {header}", "VDD vdd 0 {vdd}", clock(period), *body,
                ".option method=gear", ".control", f"tran {step:.3e} {(WARMUP + 2 * cycles) * period:.4e}",
                f"wrdata {name}.txt " + " ".join(f"v(dif{tag}) v(q{tag}) v(qb{tag})" for tag in tags),
                ".endc", ".end"]
        spice.run("\n".join(deck) + "\n", name, folder)
        columns = [f"{kind}{tag}" for tag in tags for kind in ("dif", "q", "qb")]
        data = spice.read_wrdata(Path(folder) / f"{name}.txt", columns)
        for tag in tags:
            up, down = switching_points(data["x"], data[f"dif{tag}"], data[f"q{tag}"], data[f"qb{tag}"],
                                        period, cycles)
            found.append(((up + down) / 2, up - down))
    found = np.array(found)
    return found[:, 0], found[:, 1]


def error_thresholds(header, netlist, codes, period, folder, start=0.3, first_step=0.25, cycles=24):
    """Input threshold in V of an error slicer with the edac at each of CODES (no mismatch). The tracker
    halves its step every cycle, so it searches START +- 1.44 times FIRST_STEP in about ten cycles and
    dithers for the rest."""
    body = []
    for code in codes:
        bits = "\n".join(f"VB{code}_{bit} b{code}_{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5))
        pins = " ".join(f"b{code}_{bit}" for bit in range(5))
        body.append(f"""{bits}
IREF{code} vdd iref{code} {{20u/rscale}}
XE{code} {pins} iref{code} thp{code} thn{code} vdd 0 edac
CTHP{code} thp{code} 0 {{1f*cscale}}
CTHN{code} thn{code} 0 {{1f*cscale}}
X{code} inp{code} inn{code} ckp q{code} qb{code} thp{code} thn{code} vdd 0 slicer""")
        body.append(tracker(code, period, first_step, 0.5, 0.5e-3, start))
    body.insert(0, f".include {netlist}")
    data = run_batch(header, body, list(codes), period, "error_threshold", folder, cycles)
    return np.array([threshold(data["x"], data[f"acc{code}"], data[f"q{code}"], data[f"qb{code}"], period,
                               cycles // 3, 8) for code in codes])


def slicer_offsets(header, netlist, seeds, folder):
    """Input offset in V of the data slicer at each of SEEDS, each copy behind its own tap and TIA."""
    subckts, instances = mismatched_slicers(Path(netlist).read_text(), seeds)
    spice.run(front_deck(header, netlist, instances, "slicer_offset", extra=subckts), "slicer_offset", folder)
    return np.array(front_thresholds(folder, "slicer_offset", list(seeds), spice.corner()["vdd"]))


def tap_offsets(header, netlist, codes, seeds, folder):
    """Differential offset in V at the TIA output of the five taps at CODES on the TIA, one copy a seed."""
    text = Path(netlist).read_text()
    cells = {name: subckt_text(text, name) for name in ("tap", "tia")}

    def mismatched(cell, name, seed):
        return with_mismatch(cells[cell], name, seed)

    # one deck a seed: at ff, -10 C the operating point of all copies in one deck did not converge in nine
    # minutes, where one copy takes ten seconds
    offsets = []
    for seed in seeds:
        log = spice.run(decks.tap_offset_deck(header, netlist, mismatched, codes, [seed]), f"tap_offset_{seed}",
                        folder)
        offsets.append(spice.measures(log, [f"offset{seed}"])[f"offset{seed}"])
    return np.array(offsets)
