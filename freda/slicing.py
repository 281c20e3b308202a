# ---------------------------------------------------------------------------
# slicing.py : slicer deck parts, threshold tracker and fixed-seed mismatch
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from freda import measure, spice, views

PERIOD = 125e-12
WARMUP_CYCLES = 2
SEARCH_CYCLES = 20
FIRST_STEP = 8e-3
STEP_RATIO = 0.7
LAST_STEP = 0.1e-3
SIGMA_ONE_FIN = 12e-3
INPUT_CM = 0.35
SOURCE_OHM = 500
TAPS_PER_BIAS = 5
TAP_CODE = 15
TAP_BITS = 4
# The offset decks end their search 1.7 cycles after the step reaches its floor.
FRONT_CYCLES = 14
DECISION_AT = 0.4            # of a cycle after the rising edge, resolved and before the clock falls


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


def tracker_lines(tag, start, first_step=FIRST_STEP, ratio=STEP_RATIO, last_step=LAST_STEP, period=PERIOD,
                  common=f"{INPUT_CM}", nodes=("inp", "inn")):
    """Successive approximation of the input over clock cycles.

    The decision held on q and qb is integrated once per cycle with a step that shrinks by RATIO down
    to LAST_STEP, so the differential source (node acc, in volts) converges to the input at which the
    comparator behind NODES turns. The source sits at COMMON (a number or an expression) and drives
    NODES through 500 ohm a side. The floor keeps the loop dithering, so it follows a threshold that moves
    with the last decisions."""
    gain = first_step * 1e-12 / period
    begin = WARMUP_CYCLES * period
    decay = -period / np.log(ratio)
    plus, minus = (f"{node}{tag}" for node in nodes)
    return f"""CACC{tag} acc{tag} 0 1p
.ic v(acc{tag})={start:.6e}
BACC{tag} acc{tag} 0 I = {gain:.6e} * (v(q{tag}) - v(qb{tag})) / {{vdd}} * (time > {begin:.4e})
+ * max(exp(-max(time - {begin:.4e}, 0) / {decay:.4e}), {last_step / first_step:.4e})
BSP{tag} sp{tag} 0 V = {common} + v(acc{tag}) / 2
BSN{tag} sn{tag} 0 V = {common} - v(acc{tag}) / 2
RSP{tag} sp{tag} {plus} {{{SOURCE_OHM}*rscale}}
RSN{tag} sn{tag} {minus} {{{SOURCE_OHM}*rscale}}
CIP{tag} {plus} 0 {{1f*cscale}}
CIN{tag} {minus} 0 {{1f*cscale}}
"""


# ---------------------------------------------------------------------------
# comparator behind the TIA and a tap
# ---------------------------------------------------------------------------
def bias_lines(netlist_text, group):
    """Bias cell GROUP in its 1/(f C) view (the subcircuit bias_ac of views.ac_view, included once a deck)
    with its own reference. Its five tap outputs feed the taps of TAPS_PER_BIAS copies, every other
    output goes into a diode, and its gate line carries the footers of the six line and replica cells."""
    ports = views.bias_ports(netlist_text)
    suffix = f"_b{group}"
    taps = {f"i_tap{index}" for index in range(TAPS_PER_BIAS)}
    names = {"iref": f"iref{suffix}", "clk": "0", "vdd": "vdd", "vss": "0", "vfoot": f"vfoot{suffix}"}
    lines = [f"IREF{suffix} vdd iref{suffix} {{20u/rscale}}",
             f"XBIAS{suffix} " + " ".join(names.get(port, f"{port}{suffix}") for port in ports) + " bias_ac",
             f"CW_VFOOT{suffix} vfoot{suffix} 0 {{{views.FOOTERS}f*cscale}}"]
    for name in views.OUTPUTS:
        lines.append(f"CW_{name}{suffix} {name}{suffix} 0 {{1f*cscale}}")
        if name not in taps:
            lines.append(f"ND_{name}{suffix} {name}{suffix} {name}{suffix} 0 0 nmos_lvt l=20n nfin=2")
    footer = views.footer_fins(netlist_text)
    lines += [f"NFOOT{cell}{suffix} 0 vfoot{suffix} 0 0 nmos_lvt l=20n nfin={footer}" for cell in range(views.FOOTERS)]
    return lines


def tap_pins(code=TAP_CODE):
    """Sign and magnitude pins (s, m0 to m3) of the tap at CODE, tied to the rails."""
    return ["vdd" if code < 0 else "0"] + ["vdd" if abs(code) >> bit & 1 else "0" for bit in range(TAP_BITS)]


def held_tap(netlist_text, code=TAP_CODE):
    """Subcircuit tap_held: the tap at CODE with its code logic tied to its static levels and the switches
    that the code holds off left out.

    The logic's outputs switch only when the code changes, so each is tied to the rail it settles at. The
    other sign's output switches and the dump switches stay off at CODE and carry no signal. Only codes with
    every magnitude bit set are taken, because a clear bit leaves its NOR's inner node without a rail level."""
    if abs(code) != 2 ** TAP_BITS - 1:
        raise ValueError(f"tap code {code} has a magnitude bit clear; only ±{2 ** TAP_BITS - 1} are held")
    negative = code < 0
    levels = {"sbar": not negative}
    for bit in range(TAP_BITS):
        levels.update({f"off{bit}": False, f"norp{bit}": True, f"norn{bit}": True, f"pos{bit}": not negative,
                       f"posb{bit}": negative, f"neg{bit}": negative, f"negb{bit}": not negative})
    gates = dict(levels, **{f"m{bit}": True for bit in range(TAP_BITS)})
    lines = subckt_text(netlist_text, "tap").replace("\n+", " ").splitlines()
    ports = lines[0].split()[2:]
    if ports[:6] != ["inp", "inn", "outp", "outn", "s", "m0"] or ports[-2:] != ["vdd", "vss"]:
        raise spice.SimulationError(f"tap ports differ from the held view's: {' '.join(ports)}")

    kept, logic, switches, driven = [], 0, 0, set()
    for line in lines[1:-1]:
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() != "N":
            kept.append(line)
            continue
        drain, gate, model = (field.lower() for field in (fields[1], fields[2], fields[5]))
        if drain in levels:
            logic += 1
            driven.add(drain)
        elif gate in gates and gates[gate] == (model == "pmos_lvt"):
            switches += 1
        else:
            kept.append(line)
    if driven != set(levels) or logic != 2 + 14 * TAP_BITS:
        raise spice.SimulationError(f"tap code logic not as expected: {logic} devices on {len(driven)} nodes")
    if switches != 8 * TAP_BITS:
        raise spice.SimulationError(f"tap holds {switches} switches off at code {code}, not {8 * TAP_BITS}")

    sources = [f"VHELD_{node} {node} {'vdd' if high else 'vss'} 0" for node, high in sorted(levels.items())]
    return "\n".join([lines[0].replace(" tap ", " tap_held ", 1), *kept, *sources, ".ends"])


def front_lines(tag, index):
    """Tap 1 of the FFE at +15 (subcircuit tap_held) on the TIA, as the lane drives a slicer, for copy TAG:
    its input at nodes tapp{tag} and tapn{tag}, its bias from output i_tap(INDEX mod 5) of bias cell
    INDEX // 5, the TIA's output on yp{tag} and yn{tag}. The summing bus keeps the wire of all five taps."""
    group, output = divmod(index, TAPS_PER_BIAS)
    return f"""CWTP{tag} tapp{tag} 0 {{1f*cscale*dlwire}}
CWTN{tag} tapn{tag} 0 {{1f*cscale*dlwire}}
XTAP{tag} tapp{tag} tapn{tag} sump{tag} sumn{tag} {" ".join(tap_pins())} i_tap{output}_b{group} vdd 0 tap_held
CWSP{tag} sump{tag} 0 {{5f*cscale}}
CWSN{tag} sumn{tag} 0 {{5f*cscale}}
XTIA{tag} sump{tag} sumn{tag} yp{tag} yn{tag} vdd 0 tia
CWYP{tag} yp{tag} 0 {{1f*cscale}}
CWYN{tag} yn{tag} 0 {{1f*cscale}}
"""


def line_level_lines():
    """Common mode of the taps' inputs: the trip point of a self-biased inverter, as the line's cells
    sit at theirs."""
    return """NLINEP vline vline vdd vdd pmos_lvt l=20n nfin=4
NLINEN vline vline 0 0 nmos_lvt l=20n nfin=4
"""


def front_tracker_lines(netlist_text, tags):
    """Tracker, tap and TIA of every copy in TAGS, with the bias cells and the taps' common mode. Each
    comparator then takes yp{tag} and yn{tag} as its input, and the tracker's steps apply at the tap's
    input."""
    lines = [views.ac_view(netlist_text), held_tap(netlist_text), line_level_lines()]
    for group in range((len(tags) + TAPS_PER_BIAS - 1) // TAPS_PER_BIAS):
        lines += bias_lines(netlist_text, group)
    for index, tag in enumerate(tags):
        lines.append(tracker_lines(tag, 0.0, common="v(vline)", nodes=("tapp", "tapn")))
        lines.append(front_lines(tag, index))
    return lines


def front_deck(header, netlist, comparators, name, extra=(), cycles=FRONT_CYCLES):
    """Transient of the comparators (tag: instance line with its input on yp{tag} and yn{tag}), each
    behind its own tap and TIA with the tracker at the tap's input, clocked as the slicers are and loaded
    by one inverter a side. EXTRA holds subcircuits and other lines of the deck."""
    tags = list(comparators)
    body = [f"* {name}", f".include {header}", f".include {netlist}", *extra, "VDD vdd 0 {vdd}", clock_source()]
    body += front_tracker_lines(Path(netlist).read_text(), tags)
    for tag in tags:
        body += [clock_lines(tag), comparators[tag], load_lines(tag)]
    vectors = " ".join(f"v(ck{tag}) v(yp{tag},yn{tag}) v(q{tag}) v(qb{tag})" for tag in tags)
    body.append(f""".option method=gear
.control
tran 1p {track_time(cycles):.4e}
wrdata {name}.txt {vectors}
.endc
.end
""")
    return "\n".join(body)


def front_thresholds(folder, name, tags, vdd, cycles=FRONT_CYCLES):
    """Threshold of each comparator of front_deck's run NAME at its input, in V."""
    columns = []
    for tag in tags:
        columns += [f"ck{tag}", f"y{tag}", f"q{tag}", f"qb{tag}"]
    data = spice.read_wrdata(Path(folder) / f"{name}.txt", columns)
    return [sampled_threshold(data["x"], data[f"ck{tag}"], data[f"y{tag}"], data[f"q{tag}"], data[f"qb{tag}"], vdd,
                              settle_cycles=cycles // 2) for tag in tags]


def mismatched_slicers(netlist_text, seeds):
    """Mismatched copies of the slicer at SEEDS, and their instance lines with the thresholds at vss."""
    slicer = subckt_text(netlist_text, "slicer")
    subckts = [with_mismatch(slicer, f"slicer_s{seed}", seed=seed) for seed in seeds]
    instances = {seed: f"XS{seed} yp{seed} yn{seed} ck{seed} q{seed} qb{seed} 0 0 vdd 0 slicer_s{seed}"
                 for seed in seeds}
    return subckts, instances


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


def sampled_threshold(time, clock, level, q, qb, vdd, period=PERIOD, settle_cycles=SEARCH_CYCLES // 2,
                      average_cycles=4):
    """Comparator threshold found by the tracker: the mean of LEVEL, its differential input, at the rising
    mid-supply crossings of CLOCK in the last AVERAGE_CYCLES cycles. Each decision is read DECISION_AT
    of a cycle after its edge.

    Raises when the trace is missing or garbled, when fewer clock edges than the settling window hold,
    or when the last SETTLE_CYCLES decisions never change sign (threshold outside the search range)."""
    time, clock, level, q, qb = (np.asarray(x, dtype=float) for x in (time, clock, level, q, qb))
    if time.ndim != 1 or time.size < 10 or not (time.size == clock.size == level.size == q.size == qb.size):
        raise ValueError("comparator trace is empty or its columns differ in length")
    if not all(np.all(np.isfinite(x)) for x in (clock, level, q, qb)) or np.any(np.diff(time) <= 0):
        raise ValueError("comparator trace holds non-finite values or unordered time")
    if average_cycles < 1 or average_cycles > settle_cycles:
        raise ValueError("averaging window must hold one cycle or more and no more than the settling window")
    edges = measure.crossing_times(time, clock, vdd / 2, rising=True)
    edges = edges[edges + DECISION_AT * period <= time[-1]]
    if edges.size < settle_cycles or np.any(np.abs(np.diff(edges[-settle_cycles:]) - period) > 0.1 * period):
        raise ValueError("clock holds fewer regular rising edges than the settling window")
    decisions = np.sign(np.interp(edges[-settle_cycles:] + DECISION_AT * period, time, q - qb))
    if 0 in decisions or len(set(decisions)) < 2:
        raise ValueError("decisions did not change sign at the end: threshold outside the search range")
    return float(np.mean(np.interp(edges[-average_cycles:], time, level)))
