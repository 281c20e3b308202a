# ---------------------------------------------------------------------------
# slicing.py : slicer deck parts, threshold tracker and fixed-seed mismatch
# ---------------------------------------------------------------------------
import re

import numpy as np

from freda import spice

PERIOD = 125e-12
WARMUP_CYCLES = 2
SEARCH_CYCLES = 20
FIRST_STEP = 8e-3
STEP_RATIO = 0.7
LAST_STEP = 0.1e-3
SIGMA_ONE_FIN = 12e-3
INPUT_CM = 0.35


# ---------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------
def subckt_text(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise spice.SimulationError(f"subcircuit {name} not found in the cell netlist")
    return match[0]


def with_mismatch(subckt, new_name, seed):
    """Copy of SUBCKT renamed NEW_NAME, every N device with delvtrand from N(0, 12 mV/sqrt(nfin))."""
    generator = np.random.default_rng(seed)
    lines = subckt.splitlines()
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{new_name}", lines[0])
    devices = 0
    for index, line in enumerate(lines):
        if not re.match(r"(?i)^N", line):
            continue
        fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
        if not fins:
            raise spice.SimulationError(f"no nfin on device line: {line}")
        shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins[1])))
        lines[index] = f"{line} delvtrand={shift:.6e}"
        devices += 1
    if devices == 0:
        raise spice.SimulationError(f"{new_name}: no devices to mismatch")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# deck parts
# ---------------------------------------------------------------------------
def clock_lines(tag):
    """Ideal 8 GHz square behind 50 ohm, then two inverters of this bench into ck{tag}."""
    return f"""RCK{tag} ckideal ckin{tag} 50
NCK1P{tag} ckm{tag} ckin{tag} vdd vdd pmos_lvt l=20n nfin=3
NCK1N{tag} ckm{tag} ckin{tag} 0 0 nmos_lvt l=20n nfin=2
NCK2P{tag} ck{tag} ckm{tag} vdd vdd pmos_lvt l=20n nfin=8
NCK2N{tag} ck{tag} ckm{tag} 0 0 nmos_lvt l=20n nfin=5
CCK{tag} ck{tag} 0 {{1f*cscale}}
"""


def clock_source():
    return "VCK ckideal 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)\n"


def load_lines(tag):
    """Next-stage load on q and qb: wire and one inverter input each."""
    return f"""CQ{tag} q{tag} 0 {{1f*cscale}}
CQB{tag} qb{tag} 0 {{1f*cscale}}
NLQP{tag} ql{tag} q{tag} vdd vdd pmos_lvt l=20n nfin=2
NLQN{tag} ql{tag} q{tag} 0 0 nmos_lvt l=20n nfin=2
NLBP{tag} qbl{tag} qb{tag} vdd vdd pmos_lvt l=20n nfin=2
NLBN{tag} qbl{tag} qb{tag} 0 0 nmos_lvt l=20n nfin=2
"""


def tracker_lines(tag, start, first_step=FIRST_STEP, ratio=STEP_RATIO, last_step=LAST_STEP, period=PERIOD):
    """Successive approximation of the input over clock cycles.

    The decision held on q and qb is integrated once per cycle with a step that shrinks by RATIO down
    to LAST_STEP, so the differential input (node acc, in volts) converges to the slicer's threshold.
    The floor keeps the loop dithering, so it follows a threshold that moves with the last decisions."""
    gain = first_step * 1e-12 / period
    begin = WARMUP_CYCLES * period
    decay = -period / np.log(ratio)
    return f"""CACC{tag} acc{tag} 0 1p
.ic v(acc{tag})={start:.6e}
BACC{tag} acc{tag} 0 I = {gain:.6e} * (v(q{tag}) - v(qb{tag})) / {{vdd}} * (time > {begin:.4e})
+ * max(exp(-max(time - {begin:.4e}, 0) / {decay:.4e}), {last_step / first_step:.4e})
BSP{tag} sp{tag} 0 V = {INPUT_CM} + v(acc{tag}) / 2
BSN{tag} sn{tag} 0 V = {INPUT_CM} - v(acc{tag}) / 2
RSP{tag} sp{tag} inp{tag} {{500*rscale}}
RSN{tag} sn{tag} inn{tag} {{500*rscale}}
CIP{tag} inp{tag} 0 {{1f*cscale}}
CIN{tag} inn{tag} 0 {{1f*cscale}}
"""


def track_time(cycles=SEARCH_CYCLES):
    return (WARMUP_CYCLES + cycles) * PERIOD


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def tracked_threshold(time, acc, q, qb, period=PERIOD, settle_cycles=SEARCH_CYCLES // 2, average_cycles=1):
    """Threshold found by the tracker: mean input over the last AVERAGE_CYCLES cycles.

    Raises when the trace is missing or garbled, or when the last SETTLE_CYCLES decisions never change
    sign, which means the threshold lies outside the search range."""
    time, acc, q, qb = (np.asarray(x, dtype=float) for x in (time, acc, q, qb))
    if time.ndim != 1 or time.size < 10 or not (time.size == acc.size == q.size == qb.size):
        raise ValueError("tracker trace is empty or its columns differ in length")
    if not np.all(np.isfinite(acc)) or not np.all(np.isfinite(q - qb)) or np.any(np.diff(time) <= 0):
        raise ValueError("tracker trace holds non-finite values or unordered time")
    end = time[-1]
    if end < (settle_cycles + 1) * period:
        raise ValueError("tracker trace is shorter than the settling window")
    decisions = []
    for cycle in range(settle_cycles):
        at = end - (cycle + 0.95) * period
        decisions.append(np.sign(np.interp(at, time, q - qb)))
    if 0 in decisions or len(set(decisions)) < 2:
        raise ValueError("decisions did not change sign at the end: threshold outside the search range")
    if average_cycles > settle_cycles:
        raise ValueError("averaging window is longer than the settling window")
    last = time >= end - average_cycles * period
    return float(np.mean(acc[last]))
