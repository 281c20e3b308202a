# ---------------------------------------------------------------------------
# replica.py : replica vote against delay code, path delays, power
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from freda import spice, views

ROOT         = Path(__file__).resolve().parents[1]
ASSEMBLY     = ROOT / "spice" / "replica.sp"
PERIOD       = 250e-12
EDGE         = 15e-12
START        = 20e-12
# Five periods from STEADY. At tt, code 31, the two-cell delay of each period moved by 0.04 ps from the
# third period to the fourth and by 0.01 to 0.02 ps a period after it.
STEADY       = 0.75e-9
STOP         = 2.0e-9
# Largest step of the clocked runs. At tt, codes 20 and 21, the two-cell delays came within 0.003 ps and
# the clock path within 0.04 ps of those at 0.5 ps, in half the time steps.
CLOCKED_STEP = 1e-12
TARGET       = 125e-12
VOTE_LAG     = 100e-12
CODES        = 64
# The vote changed sign at codes 12 (ff) to 30 (ss) in the whole run of revision c40905a, where the
# two-cell delay rose by 1.1 to 1.5 ps a code.
FIRST_CODE    = 20
RESIDUAL_STEP = 1.3e-12
GUIDED_RUNS   = 6
SUPPLIES     = ("vdd_stim", "vdd_line", "vdd_pd")
# Power-up with a static clock. The line input's common mode settles through the self-bias resistors and
# the cell, slowest at ss_cold, where it first moved by less than 0.1 mV in 50 us at 670 us (310 us at tt),
# so the run holds 1 ms at a 200 ns largest step.
RAMP          = 1e-6
POWER_UP      = 1e-3
POWER_STEP    = 200e-9
SETTLE_WINDOW = 50e-6
SETTLED_V     = 0.1e-3
RAMP_POINTS   = 50
# largest difference between the powered-up levels and a run's own operating point
AGREE_V       = 1e-3
SIGNALS      = ("ckp", "ckn", "stimp", "stimn", "line0p", "line0n", "line1p", "line1n",
                "line2p", "line2n", "cks", "vote", "vdd_stim", "vdd_line", "vdd_pd")


class MeasurementError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasurementError("waveform is missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def crossings(time, signal, level=0.0, direction="rise"):
    """Times at which SIGNAL crosses LEVEL in DIRECTION (rise or fall), linearly interpolated."""
    time, signal = _waveform(time, signal)
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction {direction!r} is neither rise nor fall")
    above = signal >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def edge_delay(time, reference, delayed, start, reference_level=0.0, delayed_level=0.0):
    """Mean time from each rising crossing of REFERENCE after START to the next rising crossing of
    DELAYED."""
    ref = crossings(time, reference, reference_level)
    out = crossings(time, delayed, delayed_level)
    ref = ref[ref >= start]
    if ref.size < 2 or out.size == 0:
        raise MeasurementError("fewer than two reference edges, or no delayed edge, after the start")
    delays = []
    for edge in ref:
        later = out[out >= edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise MeasurementError("fewer than two delayed edges follow the reference edges")
    return float(np.mean(delays))


def phase_delay(time, reference, delayed, period, start):
    """Delay of the fundamental of DELAYED behind that of REFERENCE, over the whole periods after START,
    wrapped into 0 .. period."""
    time, reference = _waveform(time, reference)
    _, delayed = _waveform(time, delayed)
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError("less than one period after the start")
    grid = start + np.arange(count * 200) * period / 200
    phases = []
    for signal in (reference, delayed):
        sampled = np.interp(grid, time, signal)
        component = np.sum(sampled * np.exp(-2j * np.pi * grid / period))
        if abs(component) < 1e-12 * sampled.size:
            raise MeasurementError("signal has no fundamental")
        phases.append(np.angle(component))
    lag = (phases[0] - phases[1]) / (2 * np.pi) * period
    return float(np.mod(lag, period))


def rise_time(time, signal, start, low=0.2, high=0.8):
    """Mean LOW to HIGH rise time of the edges after START, between the extremes of the signal there."""
    time, signal = _waveform(time, signal)
    window = time >= start
    if np.count_nonzero(window) < 4:
        raise MeasurementError("fewer than four samples after the start")
    bottom, top = signal[window].min(), signal[window].max()
    if top - bottom <= 0:
        raise MeasurementError("signal does not move after the start")
    first = crossings(time[window], signal[window], bottom + low * (top - bottom))
    second = crossings(time[window], signal[window], bottom + high * (top - bottom))
    times = []
    for edge in first:
        later = second[second > edge]
        if later.size:
            times.append(later[0] - edge)
    if not times:
        raise MeasurementError("no complete rising edge after the start")
    return float(np.mean(times))


def time_mean(time, signal, start, stop):
    """Time average of SIGNAL from START to STOP, trapezoidal on the simulator's own steps."""
    time, signal = _waveform(time, signal)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError("averaging window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def sampled_votes(time, vote, edges, lag, vdd):
    """Vote levels (0 or 1) LAG after each of EDGES. A level between 20 % and 80 % of VDD is no vote."""
    time, vote = _waveform(time, vote)
    instants = np.asarray(edges, dtype=float) + lag
    if instants.size == 0 or instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasurementError("vote instants lie outside the waveform")
    levels = np.interp(instants, time, vote) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise MeasurementError("vote is between the rails at a sampling instant")
    return (levels >= 0.5).astype(int)


def too_long(votes):
    """True when most votes say the loop is too long. A tie is no answer."""
    votes = np.asarray(votes)
    if votes.size == 0 or not np.all((votes == 0) | (votes == 1)):
        raise MeasurementError("votes must be a non-empty list of 0 and 1")
    ones = int(votes.sum())
    if 2 * ones == votes.size:
        raise MeasurementError("votes are tied")
    return 2 * ones > votes.size


def first_long_code(probe, first=FIRST_CODE, codes=CODES, step=RESIDUAL_STEP, guided=GUIDED_RUNS):
    """First code whose vote is 'too long', assuming the vote changes sign once. PROBE(code) returns the
    vote (True for too long) and the PD's timing residual (s), which rises with the code by about STEP a
    code. The search starts at FIRST and runs next the first code above the residual's zero crossing,
    taken on a line through the last two runs (through the first with slope STEP), kept strictly between
    the highest short and the lowest long code known. After GUIDED runs, or where the residuals give no
    rising line, it bisects. Returns 0 when code 0 votes too long and CODES when no code does."""
    if not 0 <= first < codes:
        raise MeasurementError(f"first code {first!r} does not lie within 0..{codes - 1}")
    low, high = -1, codes
    residuals = []
    code = first
    while True:
        long, residual = probe(code)
        if not np.isfinite(residual):
            raise MeasurementError(f"code {code}: timing residual is not a number")
        residuals.append((code, residual))
        if long:
            high = code
        else:
            low = code
        if high - low == 1:
            return high
        slope = step
        if len(residuals) > 1:
            (before, was), (after, now) = residuals[-2:]
            slope = (now - was) / (after - before)
        if len(residuals) >= guided or not slope > 0:
            code = (low + high) // 2
        else:
            code = int(np.floor(code - residual / slope)) + 1
            code = min(max(code, low + 1), high - 1)


def code_levels(code):
    """Levels of k0 (LSB) .. k5 for a delay code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"delay code {code!r} is not an integer in 0..{CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(6)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def split_supplies(text):
    """The replica assembly with the stimulus and the PD on supplies of their own, for power by part."""
    lines = text.splitlines()
    found = {"subckt": False, "Xstim": False, "Xpd": False}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "replica":
            lines[index] = line.rstrip() + " vdd_stim vdd_pd"
            found["subckt"] = True
        elif fields[0] in ("Xstim", "Xpd"):
            if fields[-3] != "vdd":
                raise MeasurementError(f"{fields[0]} has no vdd where expected: {line}")
            fields[-3] = "vdd_stim" if fields[0] == "Xstim" else "vdd_pd"
            lines[index] = " ".join(fields)
            found[fields[0]] = True
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise MeasurementError(f"replica assembly lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def clock_pwl(phase, stop=STOP, first=START, ramp=None):
    """ck4 (phase 0) or ck4b (phase 1), at a rail until the first edge at FIRST. With RAMP the high
    rail rises from 0 V with the supply over RAMP."""
    high = phase != 0
    level = 1.0 if high else 0.0
    points = [(0.0, 0.0), (ramp, level)] if ramp else [(0.0, level)]
    time = first
    while time < stop:
        level = 0.0 if high else 1.0
        points += [(time, 1.0 - level), (time + EDGE / 0.6, level)]
        time += PERIOD / 2
        high = not high
    return " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)


def coupling_ic(start):
    """.ic for the far side of the coupling capacitors, so that each holds the charge it keeps once ck4
    runs: the line input sits at its self-bias level plus the step from the running mean of the stimulus
    to its static level. START holds the operating point (stimp, stimn, line0) and the running means
    (mean_p, mean_n) of a first run."""
    values = {}
    for side in ("p", "n"):
        values[side] = start["line0"] + start[f"stim{side}"] - start[f"mean_{side}"]
    return f".ic v(xrep.line0p)={values['p']:.6f} v(xrep.line0n)={values['n']:.6f}"


def ramped(lines, ramp):
    """Source lines with every DC value of a supply, reference or code line rising from zero over RAMP,
    as they do when the part powers up. A line that is not a source with a braced value is kept. The ramp
    has RAMP_POINTS corners, which hold ngspice's steps to 20 ns while the supply rises."""
    result = []
    for line in lines:
        fields = line.split()
        if (len(fields) == 4 and fields[0][0].lower() in "vi" and fields[3].startswith("{")
                and fields[3].endswith("}")):
            points = " ".join(f"{ramp * k / RAMP_POINTS:.4e} {{{k / RAMP_POINTS:g}*{fields[3][1:-1]}}}"
                              for k in range(1, RAMP_POINTS + 1))
            line = f"{' '.join(fields[:3])} pwl(0 0 {points})"
        result.append(line)
    return result


def power_up_state(time, waves, clock_on=POWER_UP, settle=SETTLE_WINDOW, tolerance=SETTLED_V):
    """Levels of WAVES (name to signal) at CLOCK_ON, the end of a power-up with a static clock. Each must
    have moved by less than TOLERANCE over the SETTLE before it, or the power-up has not settled."""
    state = {}
    for name, signal in waves.items():
        time, signal = _waveform(time, signal)
        if not (time[0] <= clock_on - settle and clock_on <= time[-1] * (1 + 1e-9)):
            raise MeasurementError("power-up record does not cover the settling window")
        before, at = np.interp([clock_on - settle, clock_on], time, signal)
        if abs(at - before) >= tolerance:
            raise MeasurementError(f"{name} moved by {(at - before) * 1e3:.2f} mV in the last "
                                   f"{settle * 1e6:.1f} us before the clock started")
        state[name] = float(at)
    return state


def agreement(state, start, tolerance=AGREE_V):
    """Largest difference between the powered-up levels STATE and the operating point START of the same
    nets. A larger one than TOLERANCE means the operating point is not the state the part powers up to."""
    names = ("line0", "stimp", "stimn")
    missing = [name for name in names if name not in state or name not in start]
    if missing:
        raise MeasurementError(f"levels missing: {', '.join(missing)}")
    worst = max(abs(state[name] - start[name]) for name in names)
    if worst > tolerance:
        raise MeasurementError(f"operating point lies {worst * 1e3:.2f} mV from the powered-up state")
    return worst


def deck(header, netlist, code, data_name, start=None, stop=STOP, power_up=False):
    """One transient of the replica at CODE, its coupling capacitors charged from START when given. With
    POWER_UP every supply, reference and code line rises from 0 V with every node at 0 V and the bias at
    zero current, and the clock stays at its rails."""
    assembly = split_supplies(ASSEMBLY.read_text())
    initial = coupling_ic(start) if start else ""
    ramp = RAMP if power_up else None
    first = stop if power_up else START
    # Gear integration damps the stiff nodes (ck4 behind 50 ohm on 1 fF) that ring under the trapezoidal
    # rule at the power-up's long steps.
    analysis = (f".option method=gear\n.control\ntran {POWER_STEP:.4g} {stop:.9e} uic" if power_up
                else f".control\ntran {CLOCKED_STEP:.3g} {stop:.4e}")
    codes = "\n".join(f"vk{bit} k{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(code_levels(code)))
    bias = "\n".join(views.bias_view_lines(Path(netlist).read_text(), footers=views.FOOTERS - 2))
    saves = " ".join(["v(ckp)", "v(ckn)"] + [f"v(xrep.{name})" for name in SIGNALS[2:10]]
                     + ["v(xrep.xpd.cks)", "v(vote)"] + [f"i({name})" for name in SUPPLIES])
    sources = "\n".join(ramped(["vdd_line vdd_line 0 {vdd}", "vdd_stim vdd_stim 0 {vdd}",
                                   "vdd_pd   vdd_pd   0 {vdd}"], ramp) if ramp else
                        ["vdd_line vdd_line 0 {vdd}", "vdd_stim vdd_stim 0 {vdd}", "vdd_pd   vdd_pd   0 {vdd}"])
    references = ["vbias vbias 0 {vdd}", "ibstim vbias ib_stim {20u/rscale}", *codes.splitlines()]
    load = ["vload vload 0 {vdd}"]
    if ramp:
        references, load = ramped(references, ramp), ramped(load, ramp)
        bias = "\n".join(power_up_view(bias, ramp))
    references = "\n".join(references)
    return f"""* replica at delay code {code}
.include {header}
.include {netlist}
{assembly}
{sources}

* ck4 from a 50 ohm source with 15 ps edges
vckp ckps 0 pwl({clock_pwl(0, stop, first, ramp)})
vckn ckns 0 pwl({clock_pwl(1, stop, first, ramp)})
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 {{1f*cscale}}
cwckn ckn 0 {{1f*cscale}}

* bias and code
{references}

* the replica's footers on the bias cell's gate line, beside the four of the main line
{bias}

xrep ckp ckn k0 k1 k2 k3 k4 k5 ib_stim vfoot vote voteb vdd_line 0 vdd_stim vdd_pd replica

* logic input on the vote
{load[0]}
Nvp vote_in vote vload vload pmos_lvt l=20n nfin=2
Nvn vote_in vote 0 0 nmos_lvt l=20n nfin=2
cwvote vote 0 {{1f*cscale}}
cwvoteb voteb 0 {{1f*cscale}}
{initial}

{analysis}
wrdata {data_name} {saves}
.endc
.end
"""


def power_up_view(text, ramp):
    """The bias view's lines with its supply and reference ramped, its subcircuit kept as it is."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        kept = line if inside else ramped([line], ramp)[0]
        if fields and fields[0].lower().startswith(".ends"):
            inside = False
        lines.append(kept)
    return lines


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
class Replica:
    def __init__(self):
        self.header, self.netlist = spice.header_and_netlist()
        self.folder = spice.run_folder()
        self.vdd = spice.corner()["vdd"]
        self.waves = {}
        self.start = None

    def power_up(self):
        """Levels of the line input and the stimulus after a power-up from 0 V at code 0."""
        name = "replica_power_up"
        spice.run(deck(self.header, self.netlist, 0, f"{name}.txt", stop=POWER_UP, power_up=True), name,
                  self.folder)
        wave = spice.read_wrdata(self.folder / f"{name}.txt", SIGNALS)
        state = power_up_state(wave["x"], {net: wave[net] for net in ("line0p", "line0n", "stimp", "stimn")})
        return {"line0": state["line0p"], "stimp": state["stimp"], "stimn": state["stimn"]}

    def stimulus_start(self):
        """Operating point and running means of the stimulus, from three periods of ck4 at code 0, checked
        against the levels the replica powers up to. Both runs are made once a bench."""
        if self.start is not None:
            return self.start
        state = self.power_up()
        name = "replica_start"
        stop = START + 3 * PERIOD
        spice.run(deck(self.header, self.netlist, 0, f"{name}.txt", stop=stop), name, self.folder)
        wave = spice.read_wrdata(self.folder / f"{name}.txt", SIGNALS)
        start = {"line0": wave["line0p"][0], "stimp": wave["stimp"][0], "stimn": wave["stimn"][0]}
        self.agreement = agreement(state, start)
        for side in ("p", "n"):
            start[f"mean_{side}"] = time_mean(wave["x"], wave[f"stim{side}"], stop - 2 * PERIOD, stop)
        self.start = start
        return start

    def wave(self, code):
        if code not in self.waves:
            name = f"replica_code{code}"
            spice.run(deck(self.header, self.netlist, code, f"{name}.txt", self.stimulus_start()), name,
                      self.folder)
            self.waves[code] = spice.read_wrdata(self.folder / f"{name}.txt", SIGNALS)
        return self.waves[code]

    def too_long(self, code):
        wave = self.wave(code)
        edges = crossings(wave["x"], wave["ckp"] - wave["ckn"])
        edges = edges[(edges >= STEADY) & (edges + VOTE_LAG <= wave["x"][-1])]
        return too_long(sampled_votes(wave["x"], wave["vote"], edges, VOTE_LAG, self.vdd))

    def probe(self, code):
        """Vote at CODE and the PD's timing residual: the delay from the ck4 edge to the replica output's
        zero crossing less that to the stimulus edge, wrapped into half a period either side."""
        wave = self.wave(code)
        for name in ("ckp", "ckn", "stimp", "stimn", "line2p", "line2n"):
            _waveform(wave["x"], wave[name])
        time, clock = wave["x"], wave["ckp"] - wave["ckn"]
        output = edge_delay(time, clock, wave["line2n"] - wave["line2p"], STEADY)
        stimulus = edge_delay(time, clock, wave["stimp"] - wave["stimn"], STEADY)
        residual = np.mod(output - stimulus + PERIOD / 2, PERIOD) - PERIOD / 2
        return self.too_long(code), float(residual)

    def delays(self, code):
        wave = self.wave(code)
        time = wave["x"]
        clock = wave["ckp"] - wave["ckn"]
        stim = wave["stimp"] - wave["stimn"]
        lines = [wave[f"line{k}p"] - wave[f"line{k}n"] for k in range(3)]
        return {
            "two_cell": phase_delay(time, lines[0], lines[2], PERIOD, STEADY),
            "two_cell_crossing": (edge_delay(time, lines[0], lines[2], STEADY)
                                  + edge_delay(time, -lines[0], -lines[2], STEADY)) / 2,
            "cell1": phase_delay(time, lines[0], lines[1], PERIOD, STEADY),
            "cell2": phase_delay(time, lines[1], lines[2], PERIOD, STEADY),
            "rep_in": edge_delay(time, clock, stim, STEADY),
            "clock_path": edge_delay(time, clock, wave["cks"], STEADY, 0.0, self.vdd / 2),
            "sampling": edge_delay(time, clock, -lines[2], STEADY),
            "stim_swing": np.ptp(stim[time >= STEADY]),
            "line1_swing": np.ptp(lines[1][time >= STEADY]),
            "stim_rise": rise_time(time, stim, STEADY),
            "line1_rise": rise_time(time, lines[1], STEADY),
        }

    def power(self, code):
        wave = self.wave(code)
        periods = int((wave["x"][-1] - STEADY) / PERIOD + 1e-9)
        stop = STEADY + periods * PERIOD
        return {name: -time_mean(wave["x"], wave[name], STEADY, stop) * self.vdd for name in SUPPLIES}


def start_figures(replica):
    start = replica.stimulus_start()
    print(f"started = 1")
    print(f"line0_v = {start['line0']:.5f}")
    print(f"start_agreement_mv = {replica.agreement * 1e3:.4g}")


def main(arguments):
    replica = Replica()
    if arguments == ["--start"]:
        start_figures(replica)
        return 0
    if arguments:
        raise MeasurementError(f"unknown arguments {' '.join(arguments)}; the only option is --start")
    start_figures(replica)
    code = first_long_code(replica.probe)
    print(f"vote_code = {code}")
    if code in (0, CODES):
        print("the vote keeps one sign over the whole code range; delays follow at the end code",
              file=sys.stderr)
    end = min(max(code, 1), CODES - 1)
    below, above = replica.delays(end - 1), replica.delays(end)
    print(f"two_cell_delay_ps = {(below['two_cell'] + above['two_cell']) / 2 * 1e12:.2f}")
    print(f"two_cell_step_ps = {(above['two_cell'] - below['two_cell']) * 1e12:.2f}")
    print(f"target_error_ps = {((below['two_cell'] + above['two_cell']) / 2 - TARGET) * 1e12:.2f}")

    # The lane prints no data_delay_ps yet, so the reference is the four-cell line of the delay bench at
    # the line's data swing, on the switched bias, at the same two codes.
    # The line's operating point at code 0 starts those of the data runs, which from the trip point took
    # gmin stepping.
    start = views.bias_operating_point(replica.header, replica.netlist, replica.folder)
    try:
        log = spice.run(views.line_deck(replica.header, replica.netlist, [0], start, options=views.FAST_OP),
                        "line_start", replica.folder)
        views.check_convergence(log)
        views.code_operating_point(replica.folder / "code00_op.txt", 0, replica.vdd)
        line_start = views.node_voltages(replica.folder / "code00_nodes.txt")
    except spice.SimulationError as failure:
        print(f"line start refused, data runs from the trip point: {failure}", file=sys.stderr)
        line_start = None
    data = [views.data_swing_run(replica.header, replica.netlist, replica.folder, at, start, nodeset=line_start)[0]
            for at in (end - 1, end)]
    locked = (below["two_cell"] + above["two_cell"]) / 4 * 1e12
    print(f"data_delay_ps = {np.mean(data):.3f}")
    print(f"locked_cell_delay_ps = {locked:.3f}")
    print(f"lock_error_ps = {locked - np.mean(data):.3f}")
    crossing = (below["two_cell_crossing"] + above["two_cell_crossing"]) / 2
    print(f"two_cell_crossing_ps = {crossing * 1e12:.2f}")
    print(f"cell1_delay_ps = {above['cell1'] * 1e12:.2f}")
    print(f"cell2_delay_ps = {above['cell2'] * 1e12:.2f}")
    print(f"rep_in_delay_ps = {above['rep_in'] * 1e12:.2f}")
    print(f"clock_path_delay_ps = {above['clock_path'] * 1e12:.2f}")
    print(f"stim_swing_mvppd = {above['stim_swing'] * 1e3:.1f}")
    print(f"line1_swing_mvppd = {above['line1_swing'] * 1e3:.1f}")
    print(f"stim_rise_ps = {above['stim_rise'] * 1e12:.2f}")
    print(f"line1_rise_ps = {above['line1_rise'] * 1e12:.2f}")

    # The cell output crosses zero at the sampling instant only where the vote changes sign.
    if code not in (0, CODES):
        sampling = (below["sampling"] + above["sampling"]) / 2
        print(f"pd_sampling_ps = {sampling * 1e12:.2f}")
        print(f"path_residual_ps = {(sampling - (below['rep_in'] + above['rep_in']) / 2) * 1e12:.2f}")

    power = replica.power(end)
    print(f"rep_in_mw = {power['vdd_stim'] * 1e3:.4f}")
    print(f"cells_mw = {power['vdd_line'] * 1e3:.4f}")
    print(f"pd_mw = {power['vdd_pd'] * 1e3:.4f}")
    print(f"power_mw = {sum(power.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, MeasurementError) as error:
        print(f"replica bench failed: {error}", file=sys.stderr)
        sys.exit(1)
