# ---------------------------------------------------------------------------
# delay.py : tap delay of the dcell over its 6-bit code
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from freda import measure, spice  # noqa: E402

CODES         = range(64)
CELLS         = 4
BAND_GHZ      = (2.0, 4.0, 8.0)
TARGET_PS     = 62.5
NEAR_PS       = 3.0
RANGE_PS      = (50.0, 75.0)
TAP_INPUT_FF  = 2.0
SOURCE_OHM    = 200
# The replica's gm at 20 uA, tt and 25 C. A constant-gm loop with a switched-capacitor resistor holds
# it in proportion to cscale at every other corner.
REPLICA_FINS  = 8
REPLICA_GM_US = 315.1
BIAS_SWEEP_UA = (4.0, 200.0, 0.5)
TEST_UA       = 0.1


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def phase_delay(freq, response, at):
    """Phase delay in ps of RESPONSE at each frequency in AT (Hz).

    The phase is unwrapped from the lowest frequency, so FREQ must start well below the band and be
    dense enough that the phase moves less than a quarter turn between points."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 4:
        raise ValueError("frequency and response must be 1-D, of equal length, with at least 4 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if np.any(np.abs(response) == 0):
        raise ValueError("response is zero at some frequency")
    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > np.pi / 2):
        raise ValueError("phase moves a quarter turn or more between points; sweep is too coarse")
    if abs(phase[0]) > np.pi / 4:
        raise ValueError("phase at the lowest frequency is not near zero; sweep starts too high")
    targets = np.atleast_1d(np.asarray(at, dtype=float))
    for target in targets:
        if np.min(np.abs(freq - target)) > 1e-6 * target:
            raise ValueError(f"{target:g} Hz is not a point of the sweep")
    return measure.phase_delay(freq, response, targets) * 1e12


def code_steps(delays, target=TARGET_PS, near=NEAR_PS):
    """Largest and smallest step between adjacent codes, and the largest step whose ends both lie
    within NEAR of TARGET (nan when no pair of codes lies there)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a finite 1-D array of at least two codes")
    steps = np.diff(delays)
    inside = (np.abs(delays[:-1] - target) <= near) & (np.abs(delays[1:] - target) <= near)
    near_max = float(steps[inside].max()) if inside.any() else float("nan")
    return {"step_max_ps": float(steps.max()), "step_min_ps": float(steps.min()), "step_near_ps": near_max}


def band_spread(band, low=RANGE_PS[0], high=RANGE_PS[1]):
    """Largest distance in ps of the 2 and 8 GHz phase delay from the 4 GHz one, over the codes whose
    4 GHz delay lies within LOW..HIGH. BAND holds one row (2, 4, 8 GHz) per code."""
    band = np.asarray(band, dtype=float)
    if band.ndim != 2 or band.shape[1] != 3 or not np.all(np.isfinite(band)):
        raise ValueError("band must hold finite rows of (2, 4, 8 GHz) delays")
    inside = (band[:, 1] >= low) & (band[:, 1] <= high)
    if not inside.any():
        raise ValueError(f"no code has a 4 GHz delay within {low} to {high} ps")
    rows = band[inside]
    return float(np.max(np.abs(rows[:, [0, 2]] - rows[:, [1]])))


# ---------------------------------------------------------------------------
# bias stand-in
# ---------------------------------------------------------------------------
def cell_fins(netlist_text):
    """Fins of the bias diode, of the footer and of the NMOS devices on the starved rail vssv."""
    fins = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("N") and "nmos_lvt" in fields:
            fins[fields[0]] = (fields[3], int(re.search(r"nfin=(\d+)", line)[1]))
    try:
        diode = fins["NMBIAS"][1]
        footer = fins["NMFOOT"][1]
    except KeyError as missing:
        raise spice.SimulationError(f"{missing} not found in the dcell netlist") from None
    rail = sum(nfin for name, (source, nfin) in fins.items() if source == "vssv" and name != "NMFOOT")
    if rail == 0:
        raise spice.SimulationError("no device on the starved rail vssv in the dcell netlist")
    return diode, footer, rail


def replica_size(footer, rail):
    """Smallest inverter whose share of the footer is a whole number of fins."""
    for size in range(1, 129):
        if footer * size % rail == 0:
            return size, footer * size // rail
    raise spice.SimulationError(f"no replica of at most 128 fins matches a footer of {footer} for {rail} fins")


def replica_deck(header, netlist_text, start, stop, step):
    """A pair of diode-connected inverters on a footer at the cell's current density, swept over ibias.
    A test current from one to the other gives their differential conductance, as the cell sees it."""
    diode, footer, rail = cell_fins(netlist_text)
    size, foot = replica_size(footer, rail)
    text = ["* replica inverter for the constant-gm bias stand-in",
            f".include {header}",
            "vdd vdd 0 {vdd}",
            f"ibias vdd bias {start}u",
            f"nbias bias bias 0 0 nmos_lvt l=20n nfin={diode}",
            f"nfoot rail bias 0 0 nmos_lvt l=20n nfin={2 * foot}",
            f"nrp1 out1 out1 vdd vdd pmos_lvt l=20n nfin={size}",
            f"nrn1 out1 out1 rail 0 nmos_lvt l=20n nfin={size}",
            f"nrp2 out2 out2 vdd vdd pmos_lvt l=20n nfin={size}",
            f"nrn2 out2 out2 rail 0 nmos_lvt l=20n nfin={size}",
            f"itest out2 out1 dc {TEST_UA}u",
            ".control",
            f"dc ibias {start}u {stop}u {step}u",
            "wrdata replica.txt v(out1) v(out2)",
            ".endc", ".end", ""]
    return "\n".join(text)


def replica_table(folder, size, vdd):
    """Bias current, differential conductance of one replica scaled to REPLICA_FINS, and trip point,
    up to the current where the replica leaves its working range (the PMOS can't carry the footer)."""
    data = spice.read_wrdata(Path(folder) / "replica.txt", ["high", "low"])
    valid = (data["low"] > 0) & (data["high"] < vdd) & (data["high"] > data["low"])
    count = int(np.argmin(valid)) if not valid.all() else valid.size
    if count < 10:
        raise spice.SimulationError("replica operating point out of range at the lowest currents")
    high, low = data["high"][:count], data["low"][:count]
    gm = 2 * TEST_UA * 1e-6 / (high - low) * REPLICA_FINS / size
    return data["x"][:count] * 1e6, gm, (high + low) / 2


def constant_gm_current(currents_ua, gm, target):
    """Bias current at which the replica's conductance reaches TARGET, by linear interpolation."""
    currents_ua = np.asarray(currents_ua, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if currents_ua.shape != gm.shape or currents_ua.size < 2 or not np.all(np.isfinite(gm)):
        raise ValueError("currents and conductances must be finite and of equal length")
    if np.any(np.diff(gm) <= 0):
        raise ValueError("replica conductance does not rise with current")
    if not gm[0] <= target <= gm[-1]:
        raise ValueError(f"target {target:g} S lies outside the swept {gm[0]:g} to {gm[-1]:g} S")
    return float(np.interp(target, gm, currents_ua))


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def input_fins(netlist_text):
    """Fin count of the dcell's input transconductor, for the next-cell load stand-in."""
    match = re.search(r"(?im)^NMNTAp\s+\S+\s+inp\s+\S+\s+\S+\s+nmos_lvt\b.*?\bnfin=(\d+)", netlist_text)
    if not match:
        raise spice.SimulationError("input transconductor MNTAp not found in the dcell netlist")
    return int(match[1])


def start_nets(netlist_text):
    """Inner signal nets (outputs of the devices on vssv) and switched-capacitor bottom plates."""
    signal, plates = set(), set()
    ports = set()
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "dcell"]:
            ports = set(fields[2:])
        elif len(fields) > 4 and fields[0].startswith("NMN") and fields[3] == "vssv":
            signal.add(fields[1])
        elif len(fields) > 4 and fields[0].startswith("NMS"):
            plates.add(fields[1])
    if not signal or not ports:
        raise spice.SimulationError("no dcell subcircuit or signal nets in the netlist")
    return sorted(signal - ports), sorted(plates)


def code_lines(code, vdd):
    return "".join(f"alter vk{bit} dc = {vdd if code >> bit & 1 else 0}\n" for bit in range(6))


def line_deck(header, netlist, codes, vdd, ibias, vcm, cells=CELLS, data_prefix="code"):
    fins = input_fins(Path(netlist).read_text())
    text = [f"* dcell line of {cells} cells, AC over the code",
            f".include {header}",
            f".include {netlist}",
            "vdd vdd 0 {vdd}"]
    text += [f"vk{bit} k{bit} 0 0" for bit in range(6)]

    # source and bias of the first input
    text += [f"vcm vcm 0 {vcm:.5f}",
             "vsp sp 0 dc 0 ac 0.5",
             "vsn sn 0 dc 0 ac -0.5",
             f"rsp sp sp1 {{{SOURCE_OHM}*rscale}}",
             f"rsn sn sn1 {{{SOURCE_OHM}*rscale}}",
             "csp sp1 i1p {10n*cscale}",
             "csn sn1 i1n {10n*cscale}",
             "rbp i1p vcm {100k*rscale}",
             "rbn i1n vcm {100k*rscale}"]

    # cells with tap stand-ins and wire loads
    for cell in range(1, cells + 1):
        nxt = f"i{cell + 1}" if cell < cells else "l"
        text += [f"x{cell} i{cell}p i{cell}n {nxt}p {nxt}n k0 k1 k2 k3 k4 k5 b{cell} vdd 0 dcell",
                 f"ib{cell} vdd b{cell} {ibias:.4g}"]
        for side in "pn":
            text += [f"ctap{cell}{side} {nxt}{side} 0 {{{TAP_INPUT_FF}f*cscale}}",
                     f"cw{cell}{side} {nxt}{side} 0 {{1f*cscale}}"]
    text += ["cwip i1p 0 {1f*cscale}", "cwin i1n 0 {1f*cscale}"]

    # next-cell stand-in: the cell's input transconductors on diode loads
    text += [f"nlpp lyn lp vdl vdl pmos_lvt l=20n nfin={fins}",
             f"nlpn lyn lp 0 0 nmos_lvt l=20n nfin={fins}",
             f"nlnp lyp ln vdl vdl pmos_lvt l=20n nfin={fins}",
             f"nlnn lyp ln 0 0 nmos_lvt l=20n nfin={fins}"]
    for node in ("lyp", "lyn"):
        text += [f"nd{node}p {node} {node} vdl vdl pmos_lvt l=20n nfin={fins}",
                 f"nd{node}n {node} {node} 0 0 nmos_lvt l=20n nfin={fins}"]

    # Start every operating point at the trip point, because from ngspice's own guess it can settle
    # in a second solution with one section's X node near vdd.
    signal, plates = start_nets(Path(netlist).read_text())
    starts = [f"v(i{cell}{side})={vcm:.4f}" for cell in range(1, cells + 1) for side in "pn"]
    starts += [f"v(l{side})={vcm:.4f}" for side in "pn"]
    for cell in range(1, cells + 1):
        starts += [f"v(x{cell}.{net})={vcm:.4f}" for net in signal]
        starts += [f"v(x{cell}.{net})=0" for net in plates]
    text += [".nodeset " + " ".join(starts[index:index + 8]) for index in range(0, len(starts), 8)]

    text += ["vdl vdl 0 {vdd}", ".control", "option klu", "op", "print i(vdd)"]
    for code in codes:
        text.append(code_lines(code, vdd).rstrip())
        text += ["ac oct 12 7.8125e6 8e9",
                 "let din = v(i1p) - v(i1n)",
                 "let dout = v(lp) - v(ln)",
                 f"wrdata {data_prefix}{code:02d}.txt real(din) imag(din) real(dout) imag(dout)"]
    text += [".endc", ".end", ""]
    return "\n".join(line for line in text if line != "") + "\n"


def read_line(folder, code, data_prefix="code"):
    data = spice.read_wrdata(Path(folder) / f"{data_prefix}{code:02d}.txt", ["rin", "iin", "rout", "iout"])
    response = (data["rout"] + 1j * data["iout"]) / (data["rin"] + 1j * data["iin"])
    return data["x"], response


def measure_line(folder, codes, cells=CELLS, data_prefix="code"):
    """Per code: phase delay of one cell at 2, 4 and 8 GHz, and its gain at DC and at 8 GHz in dB."""
    band, gain_dc, gain_8 = [], [], []
    for code in codes:
        freq, response = read_line(folder, code, data_prefix)
        band.append(phase_delay(freq, response, [f * 1e9 for f in BAND_GHZ]) / cells)
        magnitude = 20 * np.log10(np.abs(response)) / cells
        if not -6 < magnitude[0] < 6:
            raise spice.SimulationError(f"code {code}: DC gain of {magnitude[0]:.1f} dB a cell, operating point suspect")
        gain_dc.append(magnitude[0])
        gain_8.append(magnitude[-1])
    if np.ptp(gain_dc) > 1.0:
        raise spice.SimulationError(f"DC gain moves {np.ptp(gain_dc):.2f} dB over the code, operating point suspect")
    return np.array(band), np.array(gain_dc), np.array(gain_8)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def check_convergence(log_text):
    """ngspice can report a failed operating point as a warning only and go on with a wrong one."""
    for sign in ("Transient op failed", "could not be simulated", "iteration limit reached"):
        if sign.lower() in log_text.lower():
            raise spice.SimulationError(f"operating point did not converge ({sign})")


def bias_stand_in(header, netlist, corner, folder):
    """Bias current that a constant-gm loop would settle at, the input common mode there, and whether
    the replica reached its target. A loop that can't reach it rails at the replica's largest gm."""
    text = Path(netlist).read_text()
    size, _ = replica_size(*cell_fins(text)[1:])
    log = spice.run(replica_deck(header, text, *BIAS_SWEEP_UA), "replica", folder)
    check_convergence(log)
    currents, gm, trip = replica_table(folder, size, corner["vdd"])
    peak = int(np.argmax(gm))
    currents, gm, trip = currents[:peak + 1], gm[:peak + 1], trip[:peak + 1]
    target = REPLICA_GM_US * 1e-6 * corner["cscale"]
    try:
        current, reached = constant_gm_current(currents, gm, target), True
    except ValueError:
        current, reached = (currents[-1] if target > gm[-1] else currents[0]), False
    return current * 1e-6, float(np.interp(current, currents, trip)), target, reached


def main():
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()

    ibias, vcm, target, reached = bias_stand_in(header, netlist, corner, folder)
    print(f"stand-in: ibias from an ideal source at the current where a replica of {REPLICA_FINS} fins reaches "
          f"{target * 1e6:.1f} uS (constant gm times cscale), until the bias cell exists")
    if not reached:
        print(f"constant-gm target not reached at this corner; ibias held at the replica's largest gm")
    print(f"ibias_ua = {ibias * 1e6:.3f}")
    print(f"stand-in: first input biased at {vcm:.4f} V (replica trip point) through 100 kOhm")
    print(f"stand-in: tap input {TAP_INPUT_FF} fF a side, next cell is a copy of the dcell input stage")

    log = spice.run(line_deck(header, netlist, CODES, corner["vdd"], ibias, vcm), "delay_line", folder)
    check_convergence(log)
    current = spice.measures(log, ["i(vdd)"])["i(vdd)"]
    band, gain_dc, gain_8 = measure_line(folder, CODES)
    delay = band[:, 1]
    steps = code_steps(delay)

    for code in CODES:
        print(f"code {code:2d}: {band[code, 0]:6.2f} {band[code, 1]:6.2f} {band[code, 2]:6.2f} ps"
              f"  dc {gain_dc[code]:+5.2f} dB  8 GHz {gain_8[code] - gain_dc[code]:+5.2f} dB")
    print(f"min_ps = {delay.min():.3f}")
    print(f"max_ps = {delay.max():.3f}")
    print(f"step_max_ps = {steps['step_max_ps']:.3f}")
    print(f"step_min_ps = {steps['step_min_ps']:.3f}")
    if np.isnan(steps["step_near_ps"]):
        print(f"no two adjacent codes lie within {NEAR_PS} ps of {TARGET_PS} ps")
    else:
        print(f"step_near_ps = {steps['step_near_ps']:.3f}")
    print(f"spread_ps = {band_spread(band):.3f}")
    print(f"gain_dc_db = {gain_dc.min():.3f}")
    print(f"gain_dc_max_db = {gain_dc.max():.3f}")
    print(f"power_mw = {-current * corner['vdd'] * 1e3 / CELLS:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"delay bench failed: {failure}")
        sys.exit(1)
