# ---------------------------------------------------------------------------
# lane_cost.py : lane CPU a simulated UI, by block
# ---------------------------------------------------------------------------
import json
import math
import re
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane                      # noqa: E402
from channel import ladder       # noqa: E402
from freda import spice, tx      # noqa: E402

# ---------------------------------------------------------------------------
# run settings
# ---------------------------------------------------------------------------
UI       = lane.UI
BITS     = 32
ARRIVAL  = 2.5e-9        # s, channel and front-path latency to the TIA output at the typical corner
STOP     = lane.LEAD_IN + ARRIVAL + (lane.PHASE_SEARCH_UI + 1) * UI + BITS * UI
SETTINGS = {"ctle": 5, "delay": 20, "taps": [-1, 15, 0, 1, 1], "edac": 8, "clock_delay": 0.0}
PROBES   = ["v(yp)", "v(yn)"]
KEEPER   = "1g"          # ohm to ground on a slice output left without its driver
RX_SP    = ROOT / "spice" / "rx.sp"

# blocks left out of rx, as subcircuit and instance count
DROPPED = {
    "no_replica": {"replica": 1},
    "no_demux":   {"demux4": 2},
}
VARIANTS = ("whole", "no_replica", "no_demux", "front")


# ---------------------------------------------------------------------------
# rx variants
# ---------------------------------------------------------------------------
def statements(lines):
    """Line groups of a SPICE text, each a line with its '+' continuations."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def fields_of(group):
    return " ".join(line.lstrip("+") for line in group).split()


def variant_text(rx_text, name, dropped):
    """Subcircuit NAME: rx from RX_TEXT without its instances of the subcircuits in DROPPED, each of which
    must be found exactly as often as DROPPED gives."""
    match = re.search(r"(?ms)^\.subckt\s+rx\s.*?^\.ends\s+rx[ \t]*$", rx_text)
    if not match:
        raise ValueError("no .subckt rx ... .ends rx in the slice netlist")
    found = dict.fromkeys(dropped, 0)
    kept = []
    for group in statements(match[0].splitlines()):
        fields = fields_of(group)
        if fields and fields[0][0].lower() == "x" and fields[-1] in dropped:
            found[fields[-1]] += 1
            continue
        kept += group
    if found != dropped:
        raise ValueError(f"rx holds {found} of the instances to drop, not {dropped}")

    kept[0] = re.sub(r"^\.subckt\s+rx\s", f".subckt {name} ", kept[0])
    kept[-1] = f".ends {name}"
    return "\n".join(kept) + "\n"


def undriven(variant):
    """Ports of the subcircuit VARIANT that only capacitors still reach, in port order."""
    groups = statements(variant.splitlines())
    ports = fields_of(groups[0])[2:]
    kinds = {}
    for group in groups[1:-1]:
        fields = fields_of(group)
        if not fields or fields[0][0] == "*":
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            nodes = [node for node in fields[1:-1] if "=" not in node]
        elif kind in "cr":
            nodes = fields[1:3]
        else:
            raise ValueError(f"no rule for the nodes of {fields[0]}")
        for node in nodes:
            kinds.setdefault(node, set()).add(kind)
    floating = {node for node, reached in kinds.items() if reached == {"c"}}
    if floating - set(ports):
        raise ValueError(f"inner nets {sorted(floating - set(ports))} are left without a DC path")
    return [port for port in ports if port in floating]


def keepers(variant, top):
    """Resistors to ground on the top nets of VARIANT's undriven ports, through the instance TOP."""
    ports = fields_of(statements(variant.splitlines())[0])[2:]
    nets = fields_of(top)[1:-1]
    if len(nets) != len(ports):
        raise ValueError(f"the rx instance names {len(nets)} nets for {len(ports)} ports")
    connected = dict(zip(ports, nets))
    return [f"Rkeep_{connected[port]} {connected[port]} 0 {KEEPER}" for port in undriven(variant)]


def variant_top(name):
    """The lane's rx instance, naming subcircuit NAME."""
    top = lane.lane_top()
    if not top[-1].endswith(" rx"):
        raise ValueError(f"the lane's rx instance ends in {top[-1].split()[-1]!r}, not rx")
    return [*top[:-1], top[-1][:-len("rx")] + name]


def variant_deck(variant, stimulus, bias, folder):
    """Lane deck of VARIANT over STOP. A variant without blocks includes its own rx after rx.sp."""
    title = f"FREDA lane cost, {variant}, {spice.corner()['name']}"
    waves = f"lane_cost_{variant}.txt"
    if variant == "front":
        return lane.deck(stimulus, SETTINGS, STOP, title, PROBES, [lane.bias_start(bias, "xrx.xbias")],
                         lane.front_top(), lane.FRONT_SUPPLIES, waves=waves)

    start = [lane.bias_start(bias, "xrx.xfront.xbias")]
    if variant == "whole":
        return lane.deck(stimulus, SETTINGS, STOP, title, PROBES, start, lane.lane_top(), lane.SUPPLIES, waves=waves)

    # Outputs of a dropped block keep only their wire capacitance, which leaves the operating point singular.
    # Each is held to ground through KEEPER, whose time constant is far longer than the run.
    name = f"rx_{variant}"
    variant_rx = variant_text(RX_SP.read_text(), name, DROPPED[variant])
    (folder / f"{name}.sp").write_text(variant_rx)
    instance = variant_top(name)
    top = [*instance, "", "* undriven slice outputs", *keepers(variant_rx, instance)]
    text = lane.deck(stimulus, SETTINGS, STOP, title, PROBES, start, top, lane.SUPPLIES, waves=waves)
    include = f".include {RX_SP}\n"
    if text.count(include) != 1:
        raise ValueError(f"the lane deck includes {RX_SP} {text.count(include)} times, not once")
    return text.replace(include, include + f".include {name}.sp\n")


# ---------------------------------------------------------------------------
# split
# ---------------------------------------------------------------------------
def checked(costs):
    """COSTS as {variant: (op_cpu_s, cpu_s_per_ui)}, every variant present and finite."""
    for variant in VARIANTS:
        if variant not in costs:
            raise spice.SimulationError(f"no cost of the {variant} run")
        if len(costs[variant]) != 2 or not all(math.isfinite(value) for value in costs[variant]):
            raise spice.SimulationError(f"the {variant} run's cost {costs[variant]} is not two finite figures")
    return costs


def split(costs):
    """CPU seconds a UI of the front path, demultiplexers, replica and the rest of the whole slice."""
    per_ui = {variant: checked(costs)[variant][1] for variant in VARIANTS}
    parts = {
        "front":   per_ui["front"],
        "demux":   per_ui["whole"] - per_ui["no_demux"],
        "replica": per_ui["whole"] - per_ui["no_replica"],
    }
    parts["rest"] = per_ui["whole"] - sum(parts.values())
    return parts


def run_costs(folder):
    return checked({variant: lane.run_cost(folder, f"lane_cost_{variant}", STOP) for variant in VARIANTS})


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def main():
    started = clock.time()
    corner = spice.corner()
    folder = spice.run_folder()
    revision = lane.revision()

    # channel, bias start and the four decks
    ladder.write_ladder(folder / "channel.sp")
    bias = lane.settled_bias(folder)
    stimulus = tx.stimulus(BITS, lead_in=lane.LEAD_IN)
    decks = {variant: variant_deck(variant, stimulus, bias, folder) for variant in VARIANTS}

    # A failed run skips those still queued, because their figures no longer add up to a split.
    failed = threading.Event()

    def run(variant):
        if failed.is_set():
            raise spice.SimulationError(f"lane_cost_{variant} skipped after a failed run")
        try:
            spice.run(decks[variant], f"lane_cost_{variant}", folder)
        except Exception:
            failed.set()
            raise

    with ThreadPoolExecutor(spice.pool_size(len(VARIANTS))) as pool:
        for done in [pool.submit(run, variant) for variant in VARIANTS]:
            done.result()

    # cost by variant and by block
    costs = run_costs(folder)
    for variant, (operating_point, per_ui) in costs.items():
        print(f"{variant}_op_cpu_s = {operating_point:.1f}")
        print(f"{variant}_cpu_s_per_ui = {per_ui:.3f}")
    for part, per_ui in split(costs).items():
        print(f"{part}_per_ui = {per_ui:.3f}")

    result = {"corner": corner["name"], "revision": revision, "bits": BITS}
    result |= {variant: {"op_cpu_s": operating_point, "cpu_s_per_ui": per_ui}
               for variant, (operating_point, per_ui) in costs.items()}
    (folder / "lane_cost.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"run_minutes = {(clock.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"lane_cost bench failed: {failure}")
        sys.exit(1)
