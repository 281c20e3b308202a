# ---------------------------------------------------------------------------
# bias.py : bias start-up transient and its views for other decks
# ---------------------------------------------------------------------------
import re
import sys

import numpy as np

from freda import spice

OUTPUTS      = ("i_ctle", "i_dl0", "i_dl1", "i_dl2", "i_dl3", "i_rep0", "i_rep1",
                "i_tap0", "i_tap1", "i_tap2", "i_tap3", "i_tap4", "i_edac", "i_rep_in")
LOOP_NODES   = ("vbn", "vbp", "vs", "st")
CLOCK_HZ     = 2e9
CLOCK_START  = 50e-9
STOP         = 500e-9
FINAL_WINDOW = 100e-9
NOMINAL_A    = 20e-6
TOLERANCE    = 0.01
SWITCHES     = ("nmsw1", "nmsw2")
SWITCHED_CAP = "csc"


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def period_average(time, signal, period):
    """Mean of SIGNAL over the period that ends at each sample, on a uniform grid of period/50."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise ValueError("waveform is missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise ValueError("waveform shorter than two periods")
    step = period / 50
    grid = np.arange(time[0], time[-1] + step / 2, step)
    sampled = np.interp(grid, time, signal)
    kernel = np.ones(50) / 50
    averaged = np.convolve(sampled, kernel, mode="valid")
    return grid[49:], averaged


def settle_time(time, signal, period, start, window, tolerance=TOLERANCE):
    """Time from START until the period average of SIGNAL last leaves TOLERANCE of its final value, the
    mean over the last WINDOW. Raises when the final window itself drifts by more than half the
    tolerance, because the run was then too short to show a settled value."""
    grid, averaged = period_average(time, signal, period)
    if grid[-1] - window <= start:
        raise ValueError("final window reaches back before the start")
    final_mask = grid >= grid[-1] - window
    final = averaged[final_mask].mean()
    if final == 0:
        raise ValueError("final value is zero, so no relative settling exists")
    halves = np.array_split(averaged[final_mask], 2)
    if abs(halves[1].mean() - halves[0].mean()) > tolerance / 2 * abs(final):
        raise ValueError("still drifting in the final window")
    outside = (np.abs(averaged - final) > tolerance * abs(final)) & (grid >= start)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return grid[min(last + 1, grid.size - 1)] - start


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(header, netlist, stop=STOP, instance="xbias"):
    """Bias block from zero loop current, with a static clock for CLOCK_START and then ck2g. Each output
    feeds a diode NMOS as its block does, through a 0 V source that reads its current."""
    half = 0.5 / CLOCK_HZ
    outputs = " ".join(f"o_{name}" for name in OUTPUTS)
    lines = [
        "* bias start-up from zero current",
        f".include {header}",
        f".include {netlist}",
        "vdd      vdd   0 {vdd}",
        "vrefsup  vref  0 {vdd}",
        "iref     vref  iref {20u/rscale}",
        f"vclk     clks  0 pulse(0 {{vdd}} {CLOCK_START} 15p 15p {half - 15e-12} {2 * half})",
        "rclk     clks  clk 50",
        "cclk     clk   0 {1f*cscale}",
        f"{instance} iref clk {outputs} vdd 0 bias",
    ]
    for name in OUTPUTS:
        lines += [
            f"cw_{name} o_{name} 0 {{1f*cscale}}",
            f"vm_{name} o_{name} t_{name} 0",
            f"nd_{name} t_{name} t_{name} 0 0 nmos_lvt l=20n nfin=2",
        ]
    lines.append(".ic " + " ".join(f"v({instance}.{node})={value}"
                                   for node, value in (("vbp", "{vdd}"), ("vbn", 0), ("vs", 0))))
    start = stop - FINAL_WINDOW
    lines += [
        ".control",
        f"tran 5p {stop:.4g}",
        "wrdata bias_wave.txt i(vm_i_dl0) i(vdd)",
    ]
    for name in OUTPUTS:
        lines.append(f"meas tran {name} avg i(vm_{name}) from={start:.4g} to={stop:.4g}")
    lines.append(f"meas tran supply avg i(vdd) from={start:.4g} to={stop:.4g}")
    for node in LOOP_NODES:
        lines.append(f"meas tran node_{node} avg v({instance}.{node}) from={start:.4g} to={stop:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_bias(header, netlist, folder=None, instance="xbias"):
    log = spice.run(deck(header, netlist, instance=instance), "bias_start", folder)
    names = list(OUTPUTS) + ["supply"] + [f"node_{node}" for node in LOOP_NODES]
    return log, spice.measures(log, names)


# ---------------------------------------------------------------------------
# Views for other decks
# ---------------------------------------------------------------------------
def settled_ic(instance, header=None, netlist=None, folder=None):
    """.ic line that starts the bias loop of INSTANCE (a hierarchical name such as xbias) at its settled
    voltages of this corner, so a lane deck needs no 125 ns of start-up."""
    if header is None or netlist is None:
        header, netlist = spice.header_and_netlist()
    _, values = run_bias(header, netlist, folder)
    pairs = [f"v({instance}.{node})={values[f'node_{node}']:.6g}" for node in LOOP_NODES]
    return ".ic " + " ".join(pairs)


def ac_view(netlist_text, frequency=CLOCK_HZ):
    """Subcircuit bias_ac: the bias cell with its switched capacitor replaced by 1/(f C), for operating
    point, AC and noise decks, where a static clock would leave the loop without current. A deck selects
    it by including this text and instantiating bias_ac with the ports of bias."""
    match = re.search(r"(?ims)^\.subckt\s+bias\s(.*?)^\.ends\b", netlist_text)
    if not match:
        raise ValueError("no .subckt bias in the netlist")
    body = match[1].replace("\n+", " ")
    lines = body.splitlines()
    capacitor = [line for line in lines if line.split() and line.split()[0].lower() == SWITCHED_CAP]
    if len(capacitor) != 1:
        raise ValueError(f"expected one {SWITCHED_CAP} in bias, found {len(capacitor)}")
    value = re.search(r"\{([^}]*)\}", capacitor[0])
    if not value:
        raise ValueError(f"{SWITCHED_CAP} has no braced value: {capacitor[0]}")
    node = capacitor[0].split()[1]
    kept = []
    removed = set()
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name in SWITCHES or name == SWITCHED_CAP or (name.startswith("c") and node in fields[1:3]):
            removed.add(name)
            continue
        kept.append(line)
    missing = set(SWITCHES) - removed
    if missing:
        raise ValueError(f"switches {sorted(missing)} not found in bias")
    ports = lines[0].split()
    return "\n".join([f".subckt bias_ac {' '.join(ports)}", *kept,
                      f"Rsc vs vss {{1/({frequency:g}*{value[1]})}}", ".ends bias_ac", ""])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    corner = spice.corner()
    log, values = run_bias(header, netlist, folder)

    wave = spice.read_wrdata(folder / "bias_wave.txt", ["dl", "supply"])
    settle = settle_time(wave["x"], wave["dl"], 1 / CLOCK_HZ, CLOCK_START, FINAL_WINDOW)

    for name in OUTPUTS:
        print(f"{name}_ua = {values[name] * 1e6:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"power_mw = {-values['supply'] * corner['vdd'] * 1e3:.4f}")
    print(f"dl_ratio = {values['i_dl0'] / NOMINAL_A:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
