# ---------------------------------------------------------------------------
# views.py : bias and delay-line decks shared by several benches
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from freda import measure, spice, tx

# ---------------------------------------------------------------------------
# Bias cell
# ---------------------------------------------------------------------------
CLOCK_HZ     = 2e9
CLOCK_START  = 50e-9
STOP         = 500e-9
FINAL_WINDOW = 100e-9
OUTPUTS      = ("i_ctle", "i_tap0", "i_tap1", "i_tap2", "i_tap3", "i_tap4", "i_edac", "i_rep_in")
FOOTERS      = 6
LOOP_NODES   = ("vbp", "vs", "a1", "a2", "od")
SWITCHES     = ("nmsw1", "nmsw2")
SWITCHED_CAP = "csc"
# Footer drains of the bias bench sit at a typical starved-rail level of the cells.
RAIL_V       = 0.15


def footer_fins(netlist_text):
    """Fins of the dcell footer, the load that each cell puts on the gate line vfoot."""
    match = re.search(r"(?im)^NMFOOT\s+\S+\s+vfoot\s+\S+\s+\S+\s+nmos_lvt\b.*?\bnfin=(\d+)", netlist_text)
    if not match:
        raise spice.SimulationError("footer MFOOT on vfoot not found in the dcell netlist")
    return int(match[1])


def bias_ports(netlist_text, name="bias"):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", netlist_text)
    if not match:
        raise spice.SimulationError(f"no .subckt {name} in the netlist")
    ports = match[1].split()
    missing = {"iref", "clk", "vfoot", "vdd", "vss", *OUTPUTS} - set(ports)
    if missing:
        raise spice.SimulationError(f"bias lacks ports {sorted(missing)}")
    return ports


def bias_instance(netlist_text, instance, subckt="bias", clk="clk", vdd="vdd", vfoot="vfoot"):
    """Instance line of the bias cell with the reference, clock, supply and gate line named, and every
    current output on a node o_NAME of its own."""
    nets = {"iref": "iref", "clk": clk, "vdd": vdd, "vss": "0", "vfoot": vfoot}
    ports = bias_ports(netlist_text)
    return f"{instance} " + " ".join(nets.get(port, f"o_{port}") for port in ports) + f" {subckt}"


def output_loads(footer, vfoot="vfoot", footers=FOOTERS, ammeters=True, taken=()):
    """Each current output into a diode NMOS, as its block takes it, and the gate line loaded by the
    footers of the line and the replica. The outputs in TAKEN end at t_NAME, where the deck places the
    block's own cell."""
    lines = []
    for name in OUTPUTS:
        lines += [f"cw_{name} o_{name} 0 {{1f*cscale}}",
                  f"vm_{name} o_{name} t_{name} 0"]
        if name not in taken:
            lines.append(f"nd_{name} t_{name} t_{name} 0 0 nmos_lvt l=20n nfin=2")
    lines += [f"cw_vfoot {vfoot} 0 {{{footers}f*cscale}}"]
    for cell in range(footers):
        if ammeters:
            lines += [f"vm_foot{cell} rail f_{cell} 0",
                      f"nfoot{cell} f_{cell} {vfoot} 0 0 nmos_lvt l=20n nfin={footer}"]
        else:
            lines += [f"nfoot{cell} 0 {vfoot} 0 0 nmos_lvt l=20n nfin={footer}"]
    return lines


def bias_deck(header, netlist, stop=STOP, instance="xbias", start=None, clock_start=CLOCK_START,
              window=FINAL_WINDOW):
    """Bias block from zero loop current, or from START (the 1/(f C) view's operating point) when given,
    with a static clock for CLOCK_START and then ck2g, averaged over the last WINDOW before STOP. The gate
    line drives six dcell footers whose drains sit at RAIL_V, each behind an ammeter."""
    text = Path(netlist).read_text()
    half = 0.5 / CLOCK_HZ
    if start is None:
        title = "* bias start-up from zero current"
        initial = ".ic " + " ".join(f"v({instance}.{node})={value}"
                                    for node, value in (("vbp", "{vdd}"), ("a1", 0), ("a2", 0), ("vs", 0)))
    else:
        title = "* bias loop settling from the view's operating point"
        initial = settled_ic(start, instance)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "vdd      vdd   0 {vdd}",
        f"vrail    rail  0 {RAIL_V}",
        "vrefsup  vref  0 {vdd}",
        "iref     vref  iref {20u/rscale}",
        f"vclk     clks  0 pulse(0 {{vdd}} {clock_start} 15p 15p {half - 15e-12} {2 * half})",
        "rclk     clks  clk 50",
        "cclk     clk   0 {1f*cscale}",
        bias_instance(text, instance),
        *output_loads(footer_fins(text)),
        initial,
    ]
    start = stop - window
    lines += [".control", f"tran 5p {stop:.4g}", "wrdata bias_wave.txt i(vm_foot0) i(vdd)"]
    for name in OUTPUTS:
        lines.append(f"meas tran {name} avg i(vm_{name}) from={start:.4g} to={stop:.4g}")
    for cell in range(FOOTERS):
        lines.append(f"meas tran foot{cell} avg i(vm_foot{cell}) from={start:.4g} to={stop:.4g}")
    lines.append(f"meas tran supply avg i(vdd) from={start:.4g} to={stop:.4g}")
    lines.append(f"meas tran node_vfoot avg v(vfoot) from={start:.4g} to={stop:.4g}")
    for node in LOOP_NODES:
        lines.append(f"meas tran node_{node} avg v({instance}.{node}) from={start:.4g} to={stop:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_bias(header, netlist, folder=None, instance="xbias"):
    log = spice.run(bias_deck(header, netlist, instance=instance), "bias_start", folder)
    names = (list(OUTPUTS) + [f"foot{cell}" for cell in range(FOOTERS)] + ["supply", "node_vfoot"]
             + [f"node_{node}" for node in LOOP_NODES])
    return log, spice.measures(log, names)


def settled_ic(values, instance):
    """.ic line that starts the bias loop of INSTANCE (a hierarchical name such as xrx.xbias) at the
    settled voltages in VALUES, so a deck needs no start-up of its own."""
    return ".ic " + " ".join(f"v({instance}.{node})={values[f'node_{node}']:.6g}" for node in LOOP_NODES)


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
    kept = drop_clock_logic(kept, switch_gates(lines))
    ports = lines[0].split()
    return "\n".join([f".subckt bias_ac {' '.join(ports)}", *kept,
                      f"Rsc vs vss {{1/({frequency:g}*{value[1]})}}", ".ends bias_ac", ""])


def switch_gates(lines):
    gates = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in SWITCHES:
            gates.add(fields[2])
    return gates


def drop_clock_logic(lines, gates, rails=("vdd", "vss")):
    """Lines without the gates that only make the switch phases (GATES) from the clock, which a static
    clock would leave in a bistable state that ngspice solves by stepping at every operating point."""
    nets = set(gates)
    while True:
        grown = set(nets)
        for line in lines:
            fields = line.split()
            if fields[0][:1].upper() == "N" and fields[1] in nets:
                grown.update(net for net in fields[2:4] if net not in rails)
        if grown == nets:
            break
        nets = grown
    kept = []
    for line in lines:
        fields = line.split()
        if fields[0][:1].upper() == "N" and fields[1] in nets:
            continue
        if fields[0][:1].upper() == "C" and (fields[1] in nets or fields[2] in nets):
            continue
        kept.append(line)
    return kept


def bias_view_lines(netlist_text, instance="xbias", footers=FOOTERS - 4, taken=()):
    """The 1/(f C) view of the bias cell on its own supply vddbias, with its reference, a static clock,
    its output loads (but those in TAKEN, see output_loads) and FOOTERS footers on vfoot for the cells that
    the deck leaves out (by default the two replica cells beside a deck of the four main cells)."""
    return [ac_view(netlist_text),
            "vddbias vddbias 0 {vdd}",
            "vrefsup vref 0 {vdd}",
            "iref vref iref {20u/rscale}",
            "vclk clk 0 0",
            bias_instance(netlist_text, instance, subckt="bias_ac", vdd="vddbias"),
            *output_loads(footer_fins(netlist_text), footers=footers, ammeters=False, taken=taken)]


def bias_operating_point(header, netlist, folder=None, instance="xbias"):
    """Loop voltages of the 1/(f C) view and the cells' trip point, vdd less the replica PMOS drop."""
    text = Path(netlist).read_text()
    lines = [f"* bias view operating point", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", *bias_view_lines(text, instance)]
    lines += [f"nfootline{cell} 0 vfoot 0 0 nmos_lvt l=20n nfin={footer_fins(text)}" for cell in range(4)]
    nodes = list(LOOP_NODES) + ["g1a", "vbf"]
    lines += [".control", "op", *[f"print v({instance}.{node})" for node in nodes], "print v(vfoot)", "print v(iref)",
              ".endc", ".end", ""]
    log = spice.run("\n".join(lines), "bias_view", folder)
    values = spice.measures(log, [f"v({instance}.{node})" for node in nodes] + ["v(vfoot)"])
    result = {f"node_{node}": values[f"v({instance}.{node})"] for node in nodes}
    result["node_vfoot"] = values["v(vfoot)"]
    result["node_iref"] = spice.measures(log, ["v(iref)"])["v(iref)"]
    vdd = spice.corner()["vdd"]
    result["trip"] = vdd - (result["node_a1"] - result["node_g1a"])
    result["loop_ua"] = result["node_vs"] * CLOCK_HZ * switched_farads(text) * 1e6
    return result


def switched_farads(netlist_text):
    """Value of the switched capacitor at this corner's cscale."""
    match = re.search(rf"(?im)^{SWITCHED_CAP}\s+\S+\s+\S+\s+\{{\s*([\d.]+)f\s*\*\s*cscale\s*\}}", netlist_text)
    if not match:
        raise spice.SimulationError("switched capacitor Csc with a value of the form {Nf*cscale} not found")
    return float(match[1]) * 1e-15 * spice.corner()["cscale"]


# ---------------------------------------------------------------------------
# Delay line
# ---------------------------------------------------------------------------
CELLS        = 4
SOURCE_OHM   = 200
# The FFE's taps hang on line nodes 0 to 4, the main tap (tap 1) at +15 and the others at code 0.
TAP_BIASES   = tuple(f"i_tap{tap}" for tap in range(CELLS + 1))
MAIN_TAP     = 1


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


def sine_delay(time, reference, delayed, period, start):
    """Delay of the fundamental of DELAYED behind that of REFERENCE over the whole periods after START,
    wrapped into 0 .. PERIOD."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(reference, dtype=float), np.asarray(delayed, dtype=float)]
    if time.ndim != 1 or time.size < 4 or any(wave.shape != time.shape for wave in waves):
        raise ValueError("waveform is missing or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in (time, *waves)):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 1 or start < time[0]:
        raise ValueError("less than one whole period after the start")
    grid = start + np.arange(count * 200) * period / 200
    phases = []
    for wave in waves:
        sampled = np.interp(grid, time, wave)
        component = np.sum(sampled * np.exp(-2j * np.pi * grid / period))
        if abs(component) < 1e-6 * np.sum(np.abs(sampled - sampled.mean())) or abs(component) == 0:
            raise ValueError("signal has no fundamental")
        phases.append(np.angle(component))
    return float(np.mod((phases[0] - phases[1]) / (2 * np.pi) * period, period))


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


def input_stage_load(prefix, inp, inn, supply, fins):
    """The dcell's input transconductors on diode loads at INP and INN (nets PREFIX+yp and PREFIX+yn), the
    gate load of a next cell without its code devices."""
    text = [f"n{prefix}pp {prefix}yn {inp} {supply} {supply} pmos_lvt l=20n nfin={fins}",
            f"n{prefix}pn {prefix}yn {inp} 0 0 nmos_lvt l=20n nfin={fins}",
            f"n{prefix}np {prefix}yp {inn} {supply} {supply} pmos_lvt l=20n nfin={fins}",
            f"n{prefix}nn {prefix}yp {inn} 0 0 nmos_lvt l=20n nfin={fins}"]
    for node in (f"{prefix}yp", f"{prefix}yn"):
        text += [f"nd{node}p {node} {node} {supply} {supply} pmos_lvt l=20n nfin={fins}",
                 f"nd{node}n {node} {node} 0 0 nmos_lvt l=20n nfin={fins}"]
    return text


def tap_loads(nodes, supply):
    """One tap cell on each line node of NODES, wired as in the FFE onto a summing bus into the TIA, all on
    SUPPLY. Each tap's ibias takes the bias view's output t_i_tapN (output_loads with TAP_BIASES taken)."""
    text = []
    for tap, node in enumerate(nodes):
        sign, magnitude = ("0", supply) if tap == MAIN_TAP else ("0", "0")
        text += [f"xtap{tap} {node}p {node}n sump sumn {sign} {' '.join([magnitude] * 4)} t_i_tap{tap} "
                 f"{supply} 0 tap",
                 f"csum{tap}p sump 0 {{1f*cscale}}",
                 f"csum{tap}n sumn 0 {{1f*cscale}}"]
    text += [f"xtia sump sumn tiap tian {supply} 0 tia",
             "ctiap tiap 0 {1f*cscale}",
             "ctian tian 0 {1f*cscale}"]
    return text


def line_cells(netlist_text, trip, cells=CELLS, code=None, supply="vdd", tap_supply="vdt", start_values=True):
    """Source coupling, the cells with their taps and wire loads, and the start values (left out when
    START_VALUES is false). The first input self-biases from cell 1's output, as in the FFE assembly. CODE
    None gives code sources for alter, an integer code lines that rise to CODE after the first operating
    point, and a string of six characters 0 and 1 (k5 first) code lines tied to the rails. The taps and TIA
    sit on TAP_SUPPLY, so the supply current of SUPPLY is the cells'."""
    if code is None:
        text = [f"vk{bit} k{bit} 0 0" for bit in range(6)]
    elif isinstance(code, str):
        if len(code) != 6 or set(code) - {"0", "1"}:
            raise ValueError(f"code {code!r} is not six bits")
        text = [f"rk{bit} k{bit} {supply if code[5 - bit] == '1' else 0} 1" for bit in range(6)]
    else:
        # The code lines rise after the first operating point, which at ss, -10 C and code 63 ran into NaN.
        # Only capacitance switches in, so the line is settled long before the sine is measured.
        text = [f"vk{bit} k{bit} 0 pwl(0 0 10p 0 30p {{{code >> bit & 1}*vdd}})" for bit in range(6)]
    text += [f"rsp sp sp1 {{{SOURCE_OHM}*rscale}}",
             f"rsn sn sn1 {{{SOURCE_OHM}*rscale}}",
             "csp sp1 i1p {2p*cscale}",
             "csn sn1 i1n {2p*cscale}",
             "rbp i1p linebias {500k*rscale}",
             "rbn i1n linebias {500k*rscale}",
             "rsensep i2p linebias {2meg*rscale}",
             "rsensen i2n linebias {2meg*rscale}",
             "cbias linebias 0 {0.15f*cscale}"]

    # one decoder for the line, its lines wired along the cells
    thermometer = " ".join(f"t{line}" for line in range(1, 8))
    text += [f"xcode k3 k4 k5 {thermometer} {supply} 0 dcode"]
    text += [f"cwt{line} t{line} 0 {{1f*cscale*dlwire}}" for line in range(1, 8)]

    nodes = [f"i{cell}" for cell in range(1, cells + 1)] + ["l"]
    for cell in range(1, cells + 1):
        text += [f"x{cell} {nodes[cell - 1]}p {nodes[cell - 1]}n {nodes[cell]}p {nodes[cell]}n k0 k1 k2 "
                 f"{thermometer} vfoot {supply} 0 dcell"]
    text += [f"cw{node}{side} {node}{side} 0 {{1f*cscale*dlwire}}" for node in nodes for side in "pn"]

    # the line ends in the last tap alone, as in the FFE
    text += tap_loads(nodes, tap_supply)
    if tap_supply != supply:
        text.append(f"v{tap_supply} {tap_supply} 0 {{vdd}}")
    if not start_values:
        return text

    # Start every operating point at the trip point, because from ngspice's own guess it can settle
    # in a second solution with one section's X node near vdd.
    signal, plates = start_nets(netlist_text)
    starts = [f"v({node}{side})={trip:.4f}" for node in nodes for side in "pn"]
    starts.append(f"v(linebias)={trip:.4f}")
    for cell in range(1, cells + 1):
        starts += [f"v(x{cell}.{net})={trip:.4f}" for net in signal]
        starts += [f"v(x{cell}.{net})=0" for net in plates]
    text += [".nodeset " + " ".join(starts[index:index + 8]) for index in range(0, len(starts), 8)]
    return text


def bias_nodeset(start, instance="xbias"):
    """.nodeset of the bias loop at the view's operating point, so that each code's operating point
    needs no source stepping through the loop."""
    pairs = [f"v({instance}.{node})={start[f'node_{node}']:.6g}" for node in LOOP_NODES]
    return ".nodeset " + " ".join(pairs) + f" v(vfoot)={start['node_vfoot']:.6g}"


# Every code of the line's AC sweep repeats the operating point, which ngspice's direct iteration never finds
# there (the plates behind open switches float at DC), so it always ends in gmin stepping. Starting at gmin
# stepping in steps of 100 ran the operating points at tt, -10 C 4.5 times faster with the same solution at
# codes 0, 1, 32, 48 and 63. The solver's path decides which of the cell's two DC solutions it finds, though,
# so a sweep whose DC gain shows a step is run again with ngspice's own sequence.
FAST_OP = ("option noopiter", "option gminfactor=100")


# ---------------------------------------------------------------------------
# Operating-point guard
# ---------------------------------------------------------------------------
# At ss, 25 C the fast sequence left the first operating point of the line with dcode's t1 at -1.7e17 V and
# 2.9e26 A from the supply, and gmin stepping reported success. Nothing the code switches lies in the DC path,
# so the gain-step check cannot see a wrong code line, and every fast operating point is held to its code here.
LINE_TOLERANCE = 0.1        # of the supply
SUPPLY_LIMIT_A = 0.1


def expected_lines(code, scope=""):
    """Level (0 or 1) of every line that delay code CODE drives into the cells: k0 to k2, and dcode's
    thermometer t1 to t7 (in SCOPE), high exactly when code >> 3 >= i."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise spice.SimulationError(f"delay code {code!r} is not an integer in 0..63")
    levels = {f"k{bit}": int(code) >> bit & 1 for bit in range(3)}
    levels |= {f"{scope}t{line}": int(int(code) >> 3 >= line) for line in range(1, 8)}
    return levels


def op_record(data_name, nets, supply="vdd"):
    """Control lines that write the supply current and the voltages of NETS in the current plot, with their
    names, to DATA_NAME."""
    vectors = " ".join([f"i({supply})", *(f"v({net})" for net in nets)])
    return ["set wr_vecnames", "set wr_singlescale", f"wrdata {data_name} {vectors}",
            "unset wr_vecnames", "unset wr_singlescale"]


def read_operating_point(path, names):
    """Values of NAMES from a file written by op_record: one row of values under a row of names, the
    first column being the plot's scale."""
    try:
        rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    except OSError as missing:
        raise spice.SimulationError(f"{path}: operating point not written ({missing.strerror})") from None
    if len(rows) != 2 or len(rows[0]) != len(rows[1]) or len(rows[0]) < 2:
        raise spice.SimulationError(f"{path}: expected one row of names and one of values")
    columns = dict(zip(rows[0][1:], rows[1][1:]))
    values = {}
    for name in names:
        if name not in columns:
            raise spice.SimulationError(f"{path}: no column {name}")
        try:
            values[name] = float(columns[name])
        except ValueError:
            raise spice.SimulationError(f"{path}: {name} is {columns[name]!r}, not a number") from None
    return values


def operating_point_check(values, expected, vdd, supply="vdd"):
    """Refuse an operating point whose supply current is not finite with a magnitude between 0 and
    SUPPLY_LIMIT_A, or whose worst code line stands off its level (EXPECTED, 0 or 1 of VDD) by more than
    LINE_TOLERANCE of VDD. Returns the worst line and its distance in volts."""
    current = values[f"i({supply})"]
    if not np.isfinite(current) or not 0 < abs(current) < SUPPLY_LIMIT_A:
        raise spice.SimulationError(f"supply current {current:.3g} A, operating point non-physical")
    distance = {}
    for net, level in expected.items():
        voltage = values[f"v({net})"]
        distance[net] = abs(voltage - level * vdd) if np.isfinite(voltage) else np.inf
    worst = max(sorted(distance), key=distance.get)
    if distance[worst] > LINE_TOLERANCE * vdd:
        raise spice.SimulationError(f"{worst} at {values[f'v({worst})']:.4g} V where it should be at "
                                    f"{expected[worst] * vdd:.3g} V, operating point non-physical")
    return worst, distance[worst]


def code_operating_point(path, code, vdd, scope="", supply="vdd"):
    """operating_point_check of the file PATH from op_record against delay code CODE."""
    expected = expected_lines(code, scope)
    values = read_operating_point(path, [f"i({supply})", *(f"v({net})" for net in expected)])
    try:
        return operating_point_check(values, expected, vdd, supply)
    except spice.SimulationError as failure:
        raise spice.SimulationError(f"code {code}: {failure}") from None


def line_operating_points(folder, codes, vdd, data_prefix="code"):
    """Every operating point of a line_deck run: the first one at code 0, then one a code."""
    code_operating_point(Path(folder) / f"{data_prefix}_first_op.txt", 0, vdd)
    for code in codes:
        code_operating_point(Path(folder) / f"{data_prefix}{code:02d}_op.txt", code, vdd)


def line_sweep(header, netlist, folder, codes, start, name):
    """AC sweep of the line over CODES (line_deck), each code's operating point started from the code before
    it (chained_sweep). Codes whose operating point or DC gain is refused are run again with ngspice's own
    sequence in a deck of their own (with the first operating point), and the whole sweep when more than a
    quarter are refused or the codes run again still are. Returns the log whose first operating point
    stands, and measure_line's band, DC gain and 8 GHz gain."""
    vdd = spice.corner()["vdd"]

    def sweep(swept, options=(), run_name=name):
        log = spice.run(line_deck(header, netlist, swept, start, options=options), run_name, folder)
        check_convergence(log)
        return log

    def measured(log):
        line_operating_points(folder, codes, vdd)
        return (log, *measure_line(folder, codes))

    try:
        return measured(chained_sweep(header, netlist, folder, codes, start, name))
    except spice.SimulationError as failure:
        print(f"{name}: {failure}")

    try:
        refused = refused_codes(folder, codes, vdd)
        again = sorted(set(refused) | set(suspect_codes(folder, [code for code in codes if code not in refused])))
    except spice.SimulationError as failure:
        print(f"{name}: {failure}")
        again = list(codes)
    if len(again) <= len(codes) // 4:
        listed = " ".join(str(code) for code in again) or "none"
        print(f"{name}: first operating point and codes {listed} again with ngspice's own sequence")
        log = sweep(again, run_name=f"{name}_again")
        try:
            return measured(log)
        except spice.SimulationError as failure:
            print(f"{name}: {failure}")

    print(f"{name}: the whole sweep again with ngspice's own operating-point sequence")
    return measured(sweep(codes))


# Each code's operating point starts from the previous code's by a .nodeset of every named node, the code
# lines at their new levels. Within a few codes of each other the operating points differ in little but the
# code lines, so ngspice's direct iteration mostly converges there without gmin stepping, about three times
# faster over a sweep of 64 codes at tt. A code whose direct iteration fails falls back to gmin stepping.
CHAIN_OP = ("option gminfactor=100",)


def chained_sweep(header, netlist, folder, codes, start, name, data_prefix="code"):
    """line_deck at one code a run, from code 0 up: the first run with the fast operating points, then each
    run's operating point from a .nodeset of the one before it, with the decoder's nodes from
    decoder_states where the upper bits change. Returns the first run's log."""
    codes = list(codes)
    if not codes or codes[0] != 0 or codes != sorted(set(codes)):
        raise spice.SimulationError("a chained sweep starts at code 0 and rises")
    vdd = spice.corner()["vdd"]
    first, previous, states = None, None, None
    for index, code in enumerate(codes):
        options = FAST_OP if previous is None else CHAIN_OP
        deck = line_deck(header, netlist, [code], start, data_prefix=data_prefix, options=options,
                         nodeset=previous, first_op=previous is None)
        log = spice.run(deck, f"{name}_c{code:02d}", folder)
        check_convergence(log)
        first = first or log
        if index + 1 == len(codes):
            break
        following = codes[index + 1]
        decoder = None
        if following >> 3 != code >> 3:
            states = states or decoder_states(header, netlist, folder, f"{name}_dcode")
            decoder = states[following >> 3]
        previous = chain_nodeset(Path(folder) / f"{data_prefix}{code:02d}_nodes.txt", deck, following, vdd,
                                 decoder)
    return first


def driven_nets(deck):
    """Nets that the deck's voltage sources hold: the node against ground, else the minus side, so that an
    ammeter's own side stays free."""
    driven = set()
    for line in deck.splitlines():
        fields = [field.lower() for field in line.split()[:3]]
        if len(fields) == 3 and fields[0][0] == "v":
            plus, minus = fields[1:]
            driven.add(plus if minus == "0" else minus)
    return driven


def node_voltages(path, least=10):
    """Named node voltages of ngspice's print all in PATH, without branch currents and device-internal nodes."""
    try:
        text = Path(path).read_text()
    except OSError as missing:
        raise spice.SimulationError(f"{path}: operating point not written ({missing.strerror})") from None
    voltages = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([\w.]+)\s*=\s*({spice.NUMBER})\s*$", line)
        if match and not match[1].startswith("i("):
            voltages[match[1]] = float(match[2])
    if len(voltages) < least:
        raise spice.SimulationError(f"{path}: {len(voltages)} node voltages, not an operating point")
    return voltages


def nodeset_lines(voltages):
    pairs = [f"v({node})={value:.9g}" for node, value in voltages.items()]
    return [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


def chain_nodeset(path, deck, code, vdd, decoder=None):
    """Node voltages of a run's operating point (ngspice's print all), as the .nodeset of the next code's
    run: every named node but those that the deck's voltage sources hold, with the nodes in DECODER at its
    values and dcode's lines at CODE's levels. An ammeter's own side keeps its start value, because without
    the bias outputs behind the ammeters the direct iteration failed at every code at tt and 25 C."""
    driven = driven_nets(deck)
    voltages = {node: value for node, value in node_voltages(path, least=0).items() if node.lower() not in driven}
    if len(voltages) < 10:
        raise spice.SimulationError(f"{path}: {len(voltages)} node voltages, not an operating point")
    for node, value in (decoder or {}).items():
        if node in voltages:
            voltages[node] = value
    for net, level in expected_lines(min(code, 63)).items():
        if net in voltages:
            voltages[net] = level * vdd
    return voltages


# From the code before it, the first code of every thermometer segment (8, 16 .. 56) found no solution by direct
# iteration and fell back to gmin stepping (3 to 6 CPU s at tt), because dcode's inner nodes stood at the old
# code's levels. With them at the new levels, code 8 at tt and 25 C converged in five iterations.
def decoder_states(header, netlist, folder, name, instance="xcode"):
    """Node voltages of dcode's inner nodes alone, named as in line_cells, at each value of k5..k3 (the list
    index) above 0. A value whose operating point has a line off its level or a node outside the rails is None,
    and its segment starts from the code before it as the other codes do."""
    thermometer = " ".join(f"t{line}" for line in range(1, 8))
    text = ["* dcode alone at every value of its upper code bits",
            f".include {header}",
            f".include {netlist}",
            "vdd vdd 0 {vdd}",
            *(f"vk{bit} k{bit} 0 0" for bit in (3, 4, 5)),
            f"{instance} k3 k4 k5 {thermometer} vdd 0 dcode",
            ".control"]
    vdd = spice.corner()["vdd"]
    for upper in range(1, 8):
        text += [f"alter vk{bit} dc = {vdd if upper >> (bit - 3) & 1 else 0}" for bit in (3, 4, 5)]
        text += ["op", f"print all > {name}{upper}.txt"]
    text += [".endc", ".end", ""]
    check_convergence(spice.run("\n".join(text), name, folder))
    states, refused = [None], []
    for upper in range(1, 8):
        voltages = node_voltages(Path(folder) / f"{name}{upper}.txt", least=0)
        inner = {node: value for node, value in voltages.items() if node.startswith(f"{instance}.")}
        if not inner:
            raise spice.SimulationError(f"{name}{upper}.txt: no node of {instance}")
        lines = {net: level for net, level in expected_lines(upper << 3).items() if net.startswith("t")}
        off = [net for net, level in lines.items()
               if not abs(voltages.get(net, np.inf) - level * vdd) <= LINE_TOLERANCE * vdd]
        off += [node for node, value in inner.items() if not -LINE_TOLERANCE * vdd <= value <= (1 + LINE_TOLERANCE) * vdd]
        states.append(None if off else inner)
        if off:
            refused.append(f"{upper} ({off[0]} at {voltages.get(off[0], np.nan):.3g} V)")
    if refused:
        print(f"{name}: decoder states refused at upper bits {', '.join(refused)}")
    return states


def refused_codes(folder, codes, vdd, data_prefix="code"):
    """Codes whose operating point code_operating_point refuses, a missing or unreadable record included."""
    refused = []
    for code in codes:
        try:
            code_operating_point(Path(folder) / f"{data_prefix}{code:02d}_op.txt", code, vdd)
        except spice.SimulationError:
            refused.append(code)
    return refused


def line_deck(header, netlist, codes, start, cells=CELLS, data_prefix="code", options=(), nodeset=None,
              first_op=True):
    """Four cells on the bias cell's 1/(f C) view, AC from the first input to the stand-in load at every
    code in CODES. START is the view's operating point from bias_operating_point. The first operating
    point (left out when FIRST_OP is false) and the one under every code's sweep write their code lines and
    supply current (op_record). The first is code 0's own where CODES start at 0, because the deck's code
    sources already stand there. NODESET (node: volts) replaces the start values of the bias loop and the
    line, and every code's operating point is written whole to DATA_PREFIX<code>_nodes.txt."""
    codes = list(codes)
    text_netlist = Path(netlist).read_text()
    trip = start["trip"]
    vdd = spice.corner()["vdd"]
    cells_text = line_cells(text_netlist, trip, cells)
    if nodeset is None:
        starts = [bias_nodeset(start)]
    else:
        cells_text = [line for line in cells_text if not line.startswith(".nodeset ")]
        starts = nodeset_lines(nodeset)
    text = [f"* dcell line of {cells} cells on the bias view, AC over the code",
            f".include {header}",
            f".include {netlist}",
            "vdd vdd 0 {vdd}",
            *bias_view_lines(text_netlist, taken=TAP_BIASES),
            "vsp sp 0 dc 0 ac 0.5",
            "vsn sn 0 dc 0 ac -0.5",
            *cells_text,
            *starts]
    nets = list(expected_lines(0))
    text += [".control", "option klu", "option keepopinfo", *options]
    first = ["print i(vdd)", "print v(vfoot)", *op_record(f"{data_prefix}_first_op.txt", nets)] if first_op else []
    if first and codes[:1] != [0]:
        text += ["op", *first]
        first = []
    for code in codes:
        text.append(code_lines(code, vdd).rstrip())
        text += ["ac oct 12 7.8125e6 8e9",
                 "let din = v(i1p) - v(i1n)",
                 "let dout = v(lp) - v(ln)",
                 f"wrdata {data_prefix}{code:02d}.txt real(din) imag(din) real(dout) imag(dout)",
                 "setplot previous",
                 *(first if code == 0 else []),
                 *op_record(f"{data_prefix}{code:02d}_op.txt", nets),
                 f"print all > {data_prefix}{code:02d}_nodes.txt"]
    text += [".endc", ".end", ""]
    return "\n".join(line for line in text if line != "") + "\n"


def read_line(folder, code, data_prefix="code"):
    data = spice.read_wrdata(Path(folder) / f"{data_prefix}{code:02d}.txt", ["rin", "iin", "rout", "iout"])
    response = (data["rout"] + 1j * data["iout"]) / (data["rin"] + 1j * data["iin"])
    return data["x"], response


GAIN_STEP_DB = 0.05


def line_offsets(codes, gains, kept):
    """Signed distance of every KEPT code's gain from a straight line through the other kept codes, zero for
    the rest."""
    offsets = np.zeros(gains.size)
    for index in np.flatnonzero(kept):
        others = kept & (np.arange(gains.size) != index)
        offsets[index] = gains[index] - np.polyval(np.polyfit(codes[others], gains[others], 1), codes[index])
    return offsets


def gain_step_check(codes, gains):
    """Nothing switched lies in the cell's DC path, so its DC gain follows the code smoothly. A code whose
    operating point found the cell's second solution (0.35 dB less a cell at tt, -10 C) stands off a
    straight line through the others by more than GAIN_STEP_DB."""
    codes = np.asarray(codes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or not np.all(np.isfinite(gains)):
        raise spice.SimulationError("codes and DC gains must be finite and of equal length")
    if gains.size < 3:
        return gains
    offsets = line_offsets(codes, gains, np.ones(gains.size, dtype=bool))
    worst = int(np.argmax(np.abs(offsets)))
    if abs(offsets[worst]) > GAIN_STEP_DB:
        raise spice.SimulationError(f"code {int(codes[worst])}: DC gain {offsets[worst]:+.3f} dB a cell off the other "
                                    "codes, operating point suspect")
    return gains


def suspect_codes(folder, codes, cells=CELLS, data_prefix="code"):
    """Codes whose DC gain a cell lies outside -6 to +6 dB, then, worst first, those standing more than
    GAIN_STEP_DB off a straight line through the codes still kept."""
    gains = []
    for code in codes:
        _, response = read_line(folder, code, data_prefix)
        gains.append(20 * np.log10(np.abs(response[0])) / cells)
    codes = np.asarray(codes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    kept = np.isfinite(gains) & (np.abs(gains) < 6)
    while np.sum(kept) >= 3:
        offsets = np.abs(line_offsets(codes, gains, kept))
        worst = int(np.argmax(offsets))
        if offsets[worst] <= GAIN_STEP_DB:
            break
        kept[worst] = False
    return [int(code) for code in codes[~kept]]


def measure_line(folder, codes, cells=CELLS, data_prefix="code", band_ghz=(2.0, 4.0, 8.0)):
    """Per code: phase delay of one cell at 2, 4 and 8 GHz, and its gain at DC and at 8 GHz in dB."""
    band, gain_dc, gain_8 = [], [], []
    for code in codes:
        freq, response = read_line(folder, code, data_prefix)
        band.append(phase_delay(freq, response, [f * 1e9 for f in band_ghz]) / cells)
        magnitude = 20 * np.log10(np.abs(response)) / cells
        if not -6 < magnitude[0] < 6:
            raise spice.SimulationError(f"code {code}: DC gain of {magnitude[0]:.1f} dB a cell, operating point suspect")
        gain_dc.append(magnitude[0])
        gain_8.append(magnitude[-1])
    if np.ptp(gain_dc) > 1.0:
        raise spice.SimulationError(f"DC gain moves {np.ptp(gain_dc):.2f} dB over the code, operating point suspect")
    gain_step_check(codes, gain_dc)
    return np.array(band), np.array(gain_dc), np.array(gain_8)


def check_convergence(log_text):
    """ngspice can report a failed operating point as a warning only and go on with a wrong one."""
    for sign in ("Transient op failed", "could not be simulated", "iteration limit reached"):
        if sign.lower() in log_text.lower():
            raise spice.SimulationError(f"operating point did not converge ({sign})")


# ---------------------------------------------------------------------------
# Delay line transient on the switched bias
# ---------------------------------------------------------------------------
SINE_HZ      = 4e9
SINE_START   = 0.5e-9
SINE_STOP    = 1.5e-9
LINE_NODES   = ("i1", "i2", "i3", "i4", "l")
# Line input swing of the lane at 0.6 Vppd in: the CTLE's DC gain of -7 dB.
DATA_SWING   = 0.27
# Cells 2 to 4 carry the data at the line's own swing, as the lane's data_delay_ps takes them.
DATA_CELLS   = slice(1, 4)
# Largest time step of the line's transients: at tt, code 32, the cells' delays on the 4 GHz sine and on
# PRBS7 came within 0.02 ps of a 1 ps run, in 60 % of its time.
LINE_STEP    = 2e-12


def line_transient_deck(header, netlist, code, trip, swing, start, cells=CELLS, data_name="sine.txt",
                        sources=None, stop=SINE_STOP, nodeset=None):
    """Four cells on the switched-capacitor bias cell, clocked at 2 GHz from a 50 ohm source, with a
    4 GHz sine of SWING (V peak to peak, differential) behind the source resistors, or the SOURCES lines
    that drive sp and sn instead. The loop starts from START, the view's operating point, and the clock
    runs from the first picosecond. NODESET (node: volts), an operating point of the line at code 0, replaces
    the line's start values, but not those of the loop and the clock phases."""
    if sources is None:
        sources = [f"vsp sp 0 dc 0 sin(0 {swing / 4:.5g} {SINE_HZ:g} 0)",
                   f"vsn sn 0 dc 0 sin(0 {-swing / 4:.5g} {SINE_HZ:g} 0)"]
    text_netlist = Path(netlist).read_text()
    half = 0.5 / CLOCK_HZ
    probes = " ".join(f"v({node}p) v({node}n)" for node in LINE_NODES)
    text = [f"* dcell line of {cells} cells on the switched bias, 4 GHz sine at code {code}",
            f".include {header}",
            f".include {netlist}",
            "vdd vdd 0 {vdd}",
            "vrefsup vref 0 {vdd}",
            "iref vref iref {20u/rscale}",
            f"vclks clks 0 pulse(0 {{vdd}} 1p 15p 15p {half - 15e-12} {2 * half})",
            "rclk clks clk 50",
            "cclk clk 0 {1f*cscale}",
            "vddbias vddbias 0 {vdd}",
            bias_instance(text_netlist, "xbias", vdd="vddbias"),
            *output_loads(footer_fins(text_netlist), footers=FOOTERS - 4, ammeters=False, taken=TAP_BIASES),
            *sources,
            *line_cells(text_netlist, trip, cells, code=code, start_values=nodeset is None),
            settled_ic(start, "xbias") + f" v(vfoot)={start['node_vfoot']:.6g}",
            clock_nodeset(start, "xbias")]
    if nodeset is not None:
        held = driven_nets("\n".join(text)) | set(re.findall(r"v\(([^)]+)\)", "\n".join(text[-2:]).lower()))
        text += nodeset_lines({node: value for node, value in nodeset.items() if node.lower() not in held})
    text += [".control",
             f"tran {LINE_STEP:.3g} {stop:.4g}",
             f"wrdata {data_name} {probes} i(vdd) v(vfoot)",
             ".endc", ".end", ""]
    return "\n".join(text)


def clock_nodeset(start, instance):
    """.nodeset of the reference and of the phase gates in the state a low clock leaves them in, because
    from ngspice's own guess the non-overlap pair can fail the first operating point."""
    vdd = spice.corner()["vdd"]
    levels = {"clkb": vdd, "ph1": 0, "ph1x": vdd, "ph1d": 0, "ph2": vdd, "ph2x": 0, "ph2d": vdd, "sc": 0,
              "vbf": start["node_vbf"]}
    return (".nodeset " + " ".join(f"v({instance}.{node})={value:.6g}" for node, value in levels.items())
            + f" v(iref)={start['node_iref']:.6g}")


def sine_cell_delays(folder, data_name, start=SINE_START, stop=SINE_STOP):
    """Per-cell delays of the fundamental (s), the differential swing at each line node (V peak to
    peak), and the mean supply current (A) and gate line voltage over the whole periods after START."""
    columns = [f"{node}{side}" for node in LINE_NODES for side in "pn"] + ["supply", "vfoot"]
    data = spice.read_wrdata(Path(folder) / data_name, columns)
    time = data["x"]
    waves = [data[f"{node}p"] - data[f"{node}n"] for node in LINE_NODES]
    period = 1 / SINE_HZ
    delays = [sine_delay(time, waves[index], waves[index + 1], period, start)
              for index in range(len(waves) - 1)]
    periods = int((stop - start) / period + 1e-9)
    window = (time >= start) & (time <= start + periods * period)
    swings = [float(np.ptp(wave[window])) for wave in waves]
    end = start + periods * period
    current = measure_mean(time, data["supply"], start, end)
    return np.array(delays), np.array(swings), current, measure_mean(time, data["vfoot"], start, end)


def measure_mean(time, signal, start, stop):
    """Time average of SIGNAL from START to STOP, trapezoidal on the simulator's own steps."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def data_swing_run(header, netlist, folder, code, start, name=None, nodeset=None):
    """One transient of the line at DATA_SWING on the switched bias at CODE: per-cell delays (s), swings
    (Vppd), supply current (A) and mean vfoot (V), with the data delay of cells 2 to 4 (ps) first. NODESET
    as in line_transient_deck."""
    name = name or f"swing{code:02d}"
    deck = line_transient_deck(header, netlist, code, start["trip"], DATA_SWING, start, data_name=f"{name}.txt",
                               nodeset=nodeset)
    check_convergence(spice.run(deck, name, folder))
    delays, swings, current, vfoot = sine_cell_delays(folder, f"{name}.txt")
    return float(np.mean(delays[DATA_CELLS])) * 1e12, delays, swings, current, vfoot


# ---------------------------------------------------------------------------
# Delay line on PRBS data
# ---------------------------------------------------------------------------
PRBS_BITS    = 80
PRBS_START   = 0.3e-9
PRBS_EDGE    = 20e-12       # whole ramp
PRBS_SKIP    = 16           # bits left out while the couplings and cells settle
DATA_LAG     = (120e-12, 300e-12)    # cell 1 to cell 4 output, three cells of 40 to 100 ps


def data_prbs_run(header, netlist, folder, code, start, swing=DATA_SWING, name=None):
    """Delay a cell of cells 2 to 4 (ps) on PRBS7 NRZ of SWING (V peak to peak, differential, behind the
    source resistors as the sine's swing is given) at CODE on the switched bias: the lag of the
    cross-correlation of cell 1's output with cell 4's output over the settled bits, over three. Returns the
    delay and the swing at the line input."""
    name = name or f"prbs{code:02d}"
    stim = tx.stimulus(PRBS_BITS, swing_vppd=swing / 2, deemphasis_db=0, edge_2080=0.6 * PRBS_EDGE,
                       lead_in=PRBS_START)
    sources = [tx.corner_source("bsp", "sp", "0", stim.time, stim.positive),
               tx.corner_source("bsn", "sn", "0", stim.time, stim.negative)]
    stop = float(stim.time[-1])
    deck = line_transient_deck(header, netlist, code, start["trip"], swing, start, data_name=f"{name}.txt",
                               sources=sources, stop=stop)
    check_convergence(spice.run(deck, name, folder))
    columns = [f"{node}{side}" for node in LINE_NODES for side in "pn"] + ["supply", "vfoot"]
    data = spice.read_wrdata(Path(folder) / f"{name}.txt", columns)
    first = PRBS_START + PRBS_SKIP * tx.UI
    delay = measure.data_delay(data["x"], data["i2p"] - data["i2n"], data["lp"] - data["ln"], first,
                               stop - DATA_LAG[1], 3, DATA_LAG)
    swing_in = measure.swing_pp(data["x"], data["i1p"] - data["i1n"], first, stop)
    return float(delay) * 1e12, float(swing_in)
