# ---------------------------------------------------------------------------
# dcell_startup.py : delay line power-up from 0 V supply
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from freda import slicing, spice, views

SEEDS        = range(1, 11)
# One more run has every cell skewed this far towards latching (skewed)
SKEW_SIGMAS  = 3
RAMP         = 10e-9
# The line input's coupling and self-bias settle over about 100 us, and the line's common mode moves
# under it, so the line is judged at 200 us.
SETTLED      = 200e-6
# At ss, -10 C, doubled wire loads, code 48, the line output settled within 0.75 ns of a step edge, and
# windows from 1 to 2 ns after each edge gave every gain within 0.002 dB of windows from 2 to 4 ns.
WINDOW       = 2e-9
STEP_V       = 0.01         # differential step at the source, each way
STEP_EDGE    = 20e-12
SETTLE_STEP  = 1e-9         # left out after each step edge
# Each breakpoint holds the next few steps down to a tenth of its interval. At ss and ff, -10 C, doubled
# wire loads, code 48, 50 ps through the windows and 200 ps in the start moved no printed gain of the
# 11 runs by more than 0.01 dB against 25 and 100 ps, at about 60 % of the CPU time.
WINDOW_STEP  = 50e-12
FIRST_STEP   = 10e-12
START_STEP   = 200e-12
START_END    = 20e-9
LARGEST_STEP = 1e-6
# A section holding more than this differential with no input is latched. A 3 sigma offset of the cell
# gives about 30 mV at the X nodes, and the latched state sits near a rail.
LATCH_V      = 0.1
VFOOT_DRIFT  = 1e-3         # largest move of vfoot over the two windows before the steps
GAIN_FLOOR   = 1e-3         # a step passed inverted or not at all counts as -60 dB
CELL_NODES   = ("b", "x1", "y1", "x2")
SECTIONS     = (("b", "y1"), ("y1", "out"))


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def window_mean(time, signal, start, stop):
    """Time average of SIGNAL from START to STOP on the simulator's own steps. STOP may pass the last
    point by a rounding of the deck's printed stop time."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    return views.measure_mean(time, signal, start, stop)


def check_waveforms(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise ValueError("time is missing, too short, not finite or not increasing")
    checked = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"waveform {name} is missing, of another length or not finite")
        checked[name] = wave
    return time, checked


def step_gain(time, source, target, windows):
    """DC gain from SOURCE to TARGET: the change of TARGET between the two step windows over that of
    SOURCE. WINDOWS are (start, stop) pairs with the input at +STEP and then at -STEP."""
    (a_start, a_stop), (b_start, b_stop) = windows
    into = window_mean(time, source, a_start, a_stop) - window_mean(time, source, b_start, b_stop)
    out = window_mean(time, target, a_start, a_stop) - window_mean(time, target, b_start, b_stop)
    return into, out


def line_startup(time, waves, cells, static, windows, latch_v=LATCH_V):
    """Per cell the DC gain (dB) from its input to its output, per second-order section its DC gain and
    whether it is latched (a static differential above LATCH_V at its X or Y node in the STATIC window).
    WAVES holds differential waveforms named i<cell> for the line nodes (i<cells+1> the last output) and
    <cell>.<node> for CELL_NODES inside each cell. A gain is left out (nan) where the step at the stage's
    input is below a tenth of the line input's step, which a latched section before it causes."""
    time, waves = check_waveforms(time, waves)
    line_step, _ = step_gain(time, waves["i1"], waves["i1"], windows)
    if abs(line_step) < 1e-6:
        raise ValueError("the line input carries no step")
    cell_gain, section_gain, latched = [], [], []

    def gain(source, target):
        into, out = step_gain(time, waves[source], waves[target], windows)
        if abs(into / line_step) < 0.1:
            return float("nan")
        return 20 * np.log10(max(out / into, GAIN_FLOOR))

    for cell in range(1, cells + 1):
        names = {"in": f"i{cell}", "out": f"i{cell + 1}", **{node: f"{cell}.{node}" for node in CELL_NODES}}
        missing = [name for name in names.values() if name not in waves]
        if missing:
            raise ValueError(f"waveforms {', '.join(missing)} missing")
        cell_gain.append(gain(names["in"], names["out"]))
        for source, target in SECTIONS:
            section_gain.append(gain(names[source], names[target]))
            nodes = ("x1", "y1") if source == "b" else ("x2", "out")
            levels = [abs(window_mean(time, waves[names[node]], *static)) for node in nodes]
            latched.append(max(levels) > latch_v)
    return np.array(cell_gain), np.array(section_gain), np.array(latched)


def worst(values):
    """Lowest value, a gain left out (nan) counting as lowest of all."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(-np.inf) if np.any(np.isnan(values)) else float(values.min())


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def windows():
    """Static window, then the windows with the input at +STEP_V and at -STEP_V."""
    static = (SETTLED - WINDOW, SETTLED)
    plus = (SETTLED + SETTLE_STEP, SETTLED + WINDOW)
    minus = (SETTLED + WINDOW + SETTLE_STEP, SETTLED + 2 * WINDOW)
    return static, (plus, minus)


def step_source(name, node, sign):
    """Half of the differential step at the line source. Its points, at most WINDOW_STEP apart through both
    step windows, are breakpoints, because with a free time step the steps grew to 1.6 ns after each edge and
    the trapezoidal rule rang by 2 mV at the cell outputs."""
    level = sign * STEP_V / 4
    times = [0.0, SETTLED]
    values = [0.0, 0.0]
    for start, value in ((SETTLED, level), (SETTLED + WINDOW, -level)):
        # even spacing, so the last point lands on the window's end and never passes the next edge
        count = int(np.ceil((WINDOW - STEP_EDGE) / WINDOW_STEP - 1e-9))
        grid = start + STEP_EDGE + np.linspace(0, WINDOW - STEP_EDGE, count + 1)
        times += list(grid)
        values += [value] * grid.size
    points = [f"{t:.12g} {v:.6g}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl({' '.join(points[:8])}"]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(8, len(points), 8)]
    return "\n".join(lines) + ")"


def supply_source(vdd):
    """The supply ramp, as a PWL source with a point every START_STEP until START_END. Each point is a
    breakpoint that holds the time step down while the line and the bias start, so the run can take
    long steps afterwards, while the line input's coupling settles."""
    times = np.arange(0, START_END + START_STEP / 2, START_STEP)
    values = np.minimum(times / RAMP, 1) * vdd
    points = [f"{t:.6g} {v:.6g}" for t, v in zip(times, values)]
    lines = [f"vdd vdd 0 pwl({' '.join(points[:8])}"]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(8, len(points), 8)]
    lines[-1] += ")"
    return lines


def skewed(subckt, new_name, sigmas=SKEW_SIGMAS):
    """Copy of the dcell SUBCKT under NEW_NAME with every cross-coupled device (C) made SIGMAS stronger
    and every diode load (D) at the X and Y nodes SIGMAS weaker, which raises the negative conductance
    against the load on both sides alike and so brings each section nearest to latching."""
    lines = subckt.splitlines()
    if not re.match(r"(?i)^\.subckt\s+\S+", lines[0] if lines else ""):
        raise ValueError("no .subckt line in the text")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{new_name}", lines[0])
    counts = {"C": 0, "D": 0}
    for index, line in enumerate(lines):
        match = re.match(r"(?i)^NM[PN]([CD])[XY]\d[pn]\s.*\bnfin=(\d+)", line)
        if not match:
            continue
        kind, fins = match[1].upper(), int(match[2])
        sign = 1 if kind == "C" else -1
        lines[index] = f"{line} delvtrand={sign * sigmas * slicing.SIGMA_ONE_FIN / np.sqrt(fins):.6e}"
        counts[kind] += 1
    if counts["C"] == 0 or counts["C"] != counts["D"]:
        raise ValueError(f"{counts['C']} cross-coupled and {counts['D']} diode devices at X and Y")
    return "\n".join(lines)


def bias_lines(netlist_text, switched):
    """The switched bias cell with its clock starting at the end of the ramp, or its 1/(f C) view, whose
    time steps no clock holds down."""
    if not switched:
        return [views.ac_view(netlist_text), "vclk clk 0 0",
                views.bias_instance(netlist_text, "xbias", subckt="bias_ac")]
    vdd = spice.corner()["vdd"]
    half = 0.5 / views.CLOCK_HZ
    return [f"vclks clks 0 pulse(0 {vdd} {RAMP:.4g} 15p 15p {half - 15e-12:.4g} {2 * half:.4g})",
            "rclk clks clk 50",
            "cclk clk 0 {1f*cscale}",
            views.bias_instance(netlist_text, "xbias")]


def startup_deck(header, netlist, code, seed, data_name, switched=False):
    """Bias cell, four mismatched cells with their taps and decoder, all on one supply that ramps from 0 V
    in RAMP, with the reference current ramping beside it. Nothing sets a start value. CODE is held on the
    code lines from the supply."""
    text_netlist = Path(netlist).read_text()
    vdd = spice.corner()["vdd"]
    bits = format(code, "06b")
    cell_text = slicing.subckt_text(text_netlist, "dcell")
    if seed is None:
        copies = [skewed(cell_text, f"dcell_m{cell}") for cell in range(1, views.CELLS + 1)]
    else:
        copies = [slicing.with_mismatch(cell_text, f"dcell_m{cell}", seed * 100 + cell)
                  for cell in range(1, views.CELLS + 1)]
    line = views.line_cells(text_netlist, 0, code=bits, tap_supply="vdd", start_values=False)
    for index, entry in enumerate(line):
        fields = entry.split()
        if fields[-1] == "dcell":
            line[index] = " ".join(fields[:-1] + [f"dcell_m{fields[0][1:]}"])
    end = SETTLED + 2 * WINDOW
    probes = [f"v(i{cell}p) v(i{cell}n)" for cell in range(1, views.CELLS + 1)] + ["v(lp) v(ln)"]
    for cell in range(1, views.CELLS + 1):
        probes += [f"v(x{cell}.{node}p) v(x{cell}.{node}n)" for node in CELL_NODES]
    return "\n".join([
        f"* dcell line power-up from 0 V at code {code}, "
        + (f"{SKEW_SIGMAS} sigma towards latching" if seed is None else f"mismatch seed {seed}"),
        f".include {header}",
        f".include {netlist}",
        *copies,
        *supply_source(vdd),
        f"vrefsup vref 0 pwl(0 0 {RAMP:.4g} {vdd})",
        # An ideal reference current into a pin whose supply is still rising drives it past the rail,
        # so the reference only rises once the supply is up, as a reference behind its own mirror would.
        f"iref vref iref pwl(0 0 {RAMP:.4g} 0 {2 * RAMP:.4g} {{20u/rscale}})",
        *bias_lines(text_netlist, switched),
        *views.output_loads(views.footer_fins(text_netlist), footers=views.FOOTERS - 4, ammeters=False,
                            taken=views.TAP_BIASES),
        step_source("vsp", "sp", 1),
        step_source("vsn", "sn", -1),
        *line,
        ".control",
        f"tran {FIRST_STEP:.3g} {end:.6g} 0 {LARGEST_STEP:.3g}",
        f"wrdata {data_name} " + " ".join(probes) + " v(vfoot)",
        ".endc", ".end", ""])


def read_startup(path, cells=views.CELLS):
    """Differential waveforms of a startup_deck run, named as line_startup takes them, and vfoot."""
    columns = [f"i{cell}{side}" for cell in range(1, cells + 2) for side in "pn"]
    inner = [f"{cell}.{node}{side}" for cell in range(1, cells + 1) for node in CELL_NODES for side in "pn"]
    data = spice.read_wrdata(path, columns + inner + ["vfoot"])
    waves = {}
    for name in [f"i{cell}" for cell in range(1, cells + 2)] + \
                [f"{cell}.{node}" for cell in range(1, cells + 1) for node in CELL_NODES]:
        waves[name] = data[f"{name}p"] - data[f"{name}n"]
    return data["x"], waves, data["vfoot"]


def settled_gate_line(time, vfoot, static):
    """vfoot in the STATIC window, which must lie within VFOOT_DRIFT of vfoot at half the settling time."""
    start, stop = static
    earlier = window_mean(time, vfoot, start / 2, stop / 2)
    settled = window_mean(time, vfoot, start, stop)
    if abs(settled - earlier) > VFOOT_DRIFT:
        raise spice.SimulationError(f"vfoot still moves {abs(settled - earlier) * 1e3:.2f} mV in the second half "
                                    "of the settling time")
    return settled


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="delay line power-up from 0 V")
    parser.add_argument("codes", type=int, nargs="+")
    options = parser.parse_args()
    # the full sweep (make dcell-startup-sweep) sets its own codes through the environment
    if os.environ.get("DCELL_STARTUP_CODES"):
        options.codes = [int(code) for code in os.environ["DCELL_STARTUP_CODES"].split(",")]
    if any(not 0 <= code < 64 for code in options.codes):
        raise ValueError("codes lie in 0 to 63")
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    static, steps = windows()
    print(f"supply ramp {RAMP * 1e9:g} ns from 0 V, no start values, mismatch 12 mV/sqrt(nfin) on every "
          f"cell device, seeds {SEEDS.start} to {SEEDS.stop - 1}")

    cells_worst, sections_worst, latched_total = [], [], 0
    for code in options.codes:
        for seed in [*SEEDS, None]:
            label = "skew" if seed is None else f"s{seed:02d}"
            name = f"startup_c{code:02d}_{label}"
            log = spice.run(startup_deck(header, netlist, code, seed, f"{name}.txt"), name, folder)
            views.check_convergence(log)
            time, waves, vfoot = read_startup(Path(folder) / f"{name}.txt")
            gate = settled_gate_line(time, vfoot, static)
            cell_gain, section_gain, latched = line_startup(time, waves, views.CELLS, static, steps)
            cells_worst.append(worst(cell_gain))
            sections_worst.append(worst(section_gain))
            latched_total += int(latched.sum())
            title = f"{SKEW_SIGMAS} sigma skew" if seed is None else f"seed {seed:2d}"
            print(f"code {code:2d} {title}: vfoot {gate:.4f} V, cells "
                  + " ".join(f"{gain:+6.2f}" for gain in cell_gain) + " dB, sections "
                  + " ".join(f"{gain:+6.2f}" for gain in section_gain) + " dB, latched "
                  + (" ".join(str(index + 1) for index in np.flatnonzero(latched)) or "none"))
            if seed is None:
                print(f"skew_gain_db_{code} = {worst(cell_gain):.3f}")
                print(f"skew_latched_{code} = {int(latched.sum())}")
    print(f"gain_db = {min(cells_worst):.3f}")
    print(f"section_gain_db = {min(sections_worst):.3f}")
    print(f"latched = {latched_total}")
    print(f"samples = {len(cells_worst)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"start-up bench failed: {failure}")
        sys.exit(1)
