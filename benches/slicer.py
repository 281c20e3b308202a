# ---------------------------------------------------------------------------
# slicer.py : slicer speed, kickback, power, noise and edac threshold
# ---------------------------------------------------------------------------
import re
import sys

import numpy as np

from freda import spice
from freda.slicing import (PERIOD, clock_lines, clock_source, load_lines, subckt_text, track_time,
                           tracked_threshold, tracker_lines)

BOLTZMANN = 1.380649e-23
GAMMA = 1.0
SMALL_INPUT = 5e-3
KICK_INPUT = 2e-3
LARGE_INPUT = 150e-3
INPUT_CM = 0.35
CYCLES = 12
WARMUP_CYCLES = 4
CODES = (0, 16, 31)
EDAC_SETTLE = 20e-9
THRESHOLD_STEP = 100e-3
THRESHOLD_RATIO = 0.8
THRESHOLD_CYCLES = 40
THRESHOLD_LAST_STEP = 1e-3
DUT_VECTORS = ["ck", "q", "qb", "inp", "inn", "sp", "sn", "xa", "tail"]


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def _check_trace(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 10 or any(signal.shape != time.shape for signal in signals):
        raise ValueError("trace is empty or its columns differ in length")
    if not np.all(np.isfinite(time)) or any(not np.all(np.isfinite(signal)) for signal in signals):
        raise ValueError("trace holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("trace time is not increasing")
    return time, signals


def crossings(time, signal, level, rising=None):
    """Times where SIGNAL crosses LEVEL, linearly interpolated; rising True or False selects a direction."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resolve_times(time, ck, q, qb, vdd, skip=0):
    """Delay from each rising ck edge to the later of the q and qb edges, over a pattern that toggles q
    every cycle. A cycle whose outputs do not both switch within one period raises."""
    time, (ck, q, qb) = _check_trace(time, ck, q, qb)
    edges = crossings(time, ck, vdd / 2, rising=True)[skip:]
    edges = edges[edges + PERIOD <= time[-1]]
    if edges.size == 0:
        raise ValueError("no rising clock edge to measure")
    q_edges = crossings(time, q, vdd / 2)
    qb_edges = crossings(time, qb, vdd / 2)
    delays = []
    for edge in edges:
        later = []
        for output in (q_edges, qb_edges):
            found = output[(output > edge) & (output < edge + PERIOD)]
            if found.size == 0:
                raise ValueError(f"output did not switch within one period of the edge at {edge * 1e12:.1f} ps")
            later.append(found[0] - edge)
        delays.append(max(later))
    return np.array(delays)


def decisions(time, ck, q, qb, vdd, skip=0):
    """Sign of q - qb just before each rising ck edge, the decision made on the edge before it."""
    time, (ck, q, qb) = _check_trace(time, ck, q, qb)
    edges = crossings(time, ck, vdd / 2, rising=True)[skip:]
    return np.sign(np.interp(edges - 2e-12, time, q - qb))


def kickback(time, input_diff, source_diff, start):
    """Largest departure of the slicer's differential input from its source after START."""
    time, (input_diff, source_diff) = _check_trace(time, input_diff, source_diff)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no samples after the start of the kickback window")
    return float(np.max(np.abs(input_diff[window] - source_diff[window])))


def integration_noise(gm, integration_time, temp_c):
    """Input-referred rms noise of the integration phase, 4kT.gamma / (gm.T) summed over both devices."""
    if not (gm > 0 and integration_time > 0):
        raise ValueError("gm and integration time must be positive")
    kelvin = temp_c + 273.15
    return float(np.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (gm * integration_time)))


def input_fins(netlist_text):
    """Fin count of the slicer's inp device, read from its subcircuit."""
    body = subckt_text(netlist_text, "slicer")
    match = re.search(r"(?im)^N\S+\s+\S+\s+inp\s+.*?\bnfin\s*=\s*(\d+)", body)
    if not match:
        raise ValueError("no input device on inp in the slicer subcircuit")
    return int(match[1])


def steps(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return np.diff(values)


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def source_lines(alternate, static_input=KICK_INPUT):
    high = INPUT_CM + SMALL_INPUT / 2
    low = INPUT_CM - SMALL_INPUT / 2
    if alternate:
        # Data moves at the clock's falling edge, mid-precharge, so it is settled at the next sample.
        return f"""VP sp 0 PULSE({high} {low} 62.5p 20p 20p 105p 250p)
VN sn 0 PULSE({low} {high} 62.5p 20p 20p 105p 250p)
"""
    return f"""VP sp 0 DC {INPUT_CM + static_input / 2}
VN sn 0 DC {INPUT_CM - static_input / 2}
"""


def dut_deck(header, netlist, name, alternate, static_input=KICK_INPUT):
    return f"""slicer {name}
.include {header}
.include {netlist}
VDD vdd 0 {{vdd}}
VDUT vddut 0 {{vdd}}
{clock_source()}{clock_lines("")}{source_lines(alternate, static_input)}RP sp inp {{500*rscale}}
RN sn inn {{500*rscale}}
CP inp 0 {{1f*cscale}}
CN inn 0 {{1f*cscale}}
XDUT inp inn ck q qb 0 0 vddut 0 slicer
{load_lines("")}
.control
tran 0.5p {CYCLES * PERIOD:.4e}
meas tran supply_current avg i(vdut) from={WARMUP_CYCLES * PERIOD:.4e} to={CYCLES * PERIOD:.4e}
wrdata {name}.txt v(ck) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) v(xdut.xa) v(xdut.tail)
.endc
.end
"""


def edac_instance(tag, code):
    bits = "\n".join(f"VB{tag}_{bit} b{tag}_{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5))
    pins = " ".join(f"b{tag}_{bit}" for bit in range(5))
    return f"""{bits}
IREF{tag} vdd iref{tag} {{20u/rscale}}
XE{tag} {pins} iref{tag} thp{tag} thn{tag} vdd 0 edac
CTHP{tag} thp{tag} 0 {{1f*cscale}}
CTHN{tag} thn{tag} 0 {{1f*cscale}}
"""


def edac_deck(header, netlist):
    body = [f"edac transfer at every code\n.include {header}\n.include {netlist}",
            "VDD vdd 0 {vdd}\nVEDAC vedac 0 {vdd}"]
    for code in range(32):
        body.append(edac_instance(code, code).replace("vdd 0 edac", "vedac 0 edac"))
    vectors = " ".join(f"v(thp{code}) v(thn{code})" for code in range(32))
    # Settle from zero in a transient, because an operating point of 32 copies can meet a singular matrix.
    body.append(f""".control
tran 20p {EDAC_SETTLE:.4e} uic
meas tran edac_current avg i(vedac) from={EDAC_SETTLE * 0.75:.4e} to={EDAC_SETTLE:.4e}
wrdata edac.txt {vectors}
.endc
.end
""")
    return "\n".join(body)


def settled_transfer(time, thp, thn, settle):
    """Differential edac output at the end of a start-up transient, checked against its value at 75 %."""
    time, (thp, thn) = _check_trace(time, thp, thn)
    if time[-1] < settle * 0.999:
        raise ValueError("edac transient stopped early")
    final = thp[-1] - thn[-1]
    earlier = np.interp(0.75 * settle, time, thp - thn)
    if abs(final - earlier) > 0.1e-3:
        raise ValueError("edac output still moving at the end of the start-up transient")
    return float(final)


def threshold_deck(header, netlist, starts):
    body = [f"slicer threshold set by the edac\n.include {header}\n.include {netlist}", "VDD vdd 0 {vdd}",
            clock_source()]
    for code, start in zip(CODES, starts):
        body.append(edac_instance(code, code))
        body.append(clock_lines(code))
        body.append(tracker_lines(code, start, THRESHOLD_STEP, THRESHOLD_RATIO, THRESHOLD_LAST_STEP))
        body.append(f"XS{code} inp{code} inn{code} ck{code} q{code} qb{code} thp{code} thn{code} vdd 0 slicer")
        body.append(load_lines(code))
    vectors = " ".join(f"v(acc{code}) v(q{code}) v(qb{code})" for code in CODES)
    body.append(f""".option method=gear
.control
tran 1p {track_time(THRESHOLD_CYCLES):.4e}
wrdata threshold.txt {vectors}
.endc
.end
""")
    return "\n".join(body)


def device_deck(header, fins, gate, source, drain):
    return f"""input device at the start of integration
.include {header}
VD d 0 {drain:.4f}
VG g 0 {gate:.4f}
VS s 0 {source:.4f}
NIN d g s 0 nmos_lvt l=20n nfin={fins}
.control
op
print @nin[gm] @nin[vth]
.endc
.end
"""


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    corner = spice.corner()
    vdd = corner["vdd"]

    # resolve time and power
    log = spice.run(dut_deck(header, netlist, "resolve", alternate=True), "resolve", folder)
    current = spice.measures(log, ["supply_current"])["supply_current"]
    data = spice.read_wrdata(folder / "resolve.txt", DUT_VECTORS)
    delays = resolve_times(data["x"], data["ck"], data["q"], data["qb"], vdd, skip=WARMUP_CYCLES)
    made = decisions(data["x"], data["ck"], data["q"], data["qb"], vdd, skip=WARMUP_CYCLES + 1)
    edges = crossings(data["x"], data["ck"], vdd / 2, rising=True)[WARMUP_CYCLES:]
    applied = np.sign(np.interp(edges[:made.size], data["x"], data["sp"] - data["sn"]))
    if np.any(made != applied):
        raise ValueError("the slicer decided a 5 mV input wrongly")
    print(f"resolve_ps = {np.max(delays) * 1e12:.2f}")
    print(f"power_mw = {-current * vdd * 1e3:.5f}")

    # noise of the integration phase
    first_edge = edges[0]
    tail = float(np.interp(first_edge + 5e-12, data["x"], data["tail"]))
    deck = device_deck(header, input_fins(netlist.read_text()), INPUT_CM, tail, vdd)
    device = spice.measures(spice.run(deck, "device", folder), ["@nin[gm]", "@nin[vth]"])
    xa_fall = crossings(data["x"], data["xa"], vdd - device["@nin[vth]"], rising=False)
    integration = xa_fall[xa_fall > first_edge][0] - first_edge
    print(f"integration_ps = {integration * 1e12:.2f}")
    print(f"noise_mv = {integration_noise(device['@nin[gm]'], integration, corner['temp']) * 1e3:.3f}")

    # kickback into a 500 ohm source
    start = WARMUP_CYCLES * PERIOD
    spice.run(dut_deck(header, netlist, "kickback", alternate=False), "kickback", folder)
    data = spice.read_wrdata(folder / "kickback.txt", DUT_VECTORS)
    kick = kickback(data["x"], data["inp"] - data["inn"], data["sp"] - data["sn"], start)
    common = kickback(data["x"], (data["inp"] + data["inn"]) / 2, (data["sp"] + data["sn"]) / 2, start)
    print(f"kickback_mv = {kick * 1e3:.3f}")
    print(f"kickback_cm_mv = {common * 1e3:.3f}")
    spice.run(dut_deck(header, netlist, "kickback_large", False, LARGE_INPUT), "kickback_large", folder)
    data = spice.read_wrdata(folder / "kickback_large.txt", DUT_VECTORS)
    kick = kickback(data["x"], data["inp"] - data["inn"], data["sp"] - data["sn"], start)
    print(f"kickback_large_mv = {kick * 1e3:.3f}")

    # edac transfer
    log = spice.run(edac_deck(header, netlist), "edac", folder)
    edac_current = spice.measures(log, ["edac_current"])["edac_current"]
    columns = [f"{pin}{code}" for code in range(32) for pin in ("thp", "thn")]
    data = spice.read_wrdata(folder / "edac.txt", columns)
    transfer = np.array([settled_transfer(data["x"], data[f"thp{code}"], data[f"thn{code}"], EDAC_SETTLE)
                         for code in range(32)])
    print(f"edac_step_min_mv = {np.min(steps(transfer)) * 1e3:.3f}")
    print(f"edac_step_max_mv = {np.max(steps(transfer)) * 1e3:.3f}")
    print(f"edac_power_mw = {-edac_current / 32 * vdd * 1e3:.5f}")

    # threshold of the error slicer
    spice.run(threshold_deck(header, netlist, [transfer[code] for code in CODES]), "threshold", folder)
    columns = []
    for code in CODES:
        columns += [f"acc{code}", f"q{code}", f"qb{code}"]
    data = spice.read_wrdata(folder / "threshold.txt", columns)
    thresholds = [tracked_threshold(data["x"], data[f"acc{code}"], data[f"q{code}"], data[f"qb{code}"],
                                    settle_cycles=THRESHOLD_CYCLES // 2, average_cycles=8)
                  for code in CODES]
    for code, value in zip(CODES, thresholds):
        print(f"threshold_c{code}_mv = {value * 1e3:.3f}")
    print(f"full_scale_mv = {(thresholds[-1] - thresholds[0]) * 1e3:.3f}")
    monotonic = np.min(steps(transfer)) > 0 and np.min(steps(thresholds)) > 0
    print(f"monotonic = {int(monotonic)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, IndexError) as failure:
        print(f"slicer bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
