# ---------------------------------------------------------------------------
# decks.py : small-signal decks of the slice for the model
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from freda import tx, views

ROOT          = Path(__file__).resolve().parents[1]
FFE_ASSEMBLY  = ROOT / "spice" / "ffe.sp"
REP_ASSEMBLY  = ROOT / "spice" / "replica.sp"

STEP_HZ       = 200e6
POINTS        = 200                   # 200 MHz to 40 GHz
CLOCK_HZ      = 2e9                   # ck2g, which clocks the bias loop's switched capacitor
TAP_BITS      = 4
TAP_FULL      = (1 << TAP_BITS) - 1
SLICERS       = (("deven", "vss", "vss"), ("dodd", "vss", "vss"), ("eeven", "thp", "thn"), ("eodd", "thp", "thn"))


class DeckError(ValueError):
    pass


# ---------------------------------------------------------------------------
# bias
# ---------------------------------------------------------------------------
def bias_hookup(netlist_text, outputs, footers_absent):
    """The bias cell's 1/(f C) view with its reference and a static clock, OUTPUTS on nets of those names
    for the blocks of the deck and every other output into a diode, and the gate line vfoot, which feeds
    the footers of the cells in the deck and of FOOTERS_ABSENT cells that the deck leaves out.

    Every delay cell of the line and of the replica takes its bias here and nowhere else, so a change of
    the cell's bias port or of the bias cell's outputs is made in this function alone."""
    unknown = set(outputs) - set(views.OUTPUTS)
    if unknown:
        raise DeckError(f"unknown bias outputs {sorted(unknown)}")
    nets = {"iref": "iref", "clk": "clk", "vdd": "vdd", "vss": "0", "vfoot": "vfoot"}
    ports = views.bias_ports(netlist_text)
    names = [nets.get(port, port if port in outputs else f"o_{port}") for port in ports]
    lines = [views.ac_view(netlist_text),
             "iref vref iref {20u/rscale}",
             "vref vref 0 {vdd}",
             "vclk clk 0 0",
             f"xbias {' '.join(names)} bias_ac",
             f"cw_vfoot vfoot 0 {{{views.FOOTERS}f*cscale}}"]
    for name in views.OUTPUTS:
        if name in outputs:
            lines.append(f"cw_{name} {name} 0 {{1f*cscale}}")
        else:
            lines += [f"cw_{name} o_{name} 0 {{1f*cscale}}", f"nd_{name} o_{name} o_{name} 0 0 nmos_lvt l=20n nfin=2"]
    footer = views.footer_fins(netlist_text)
    lines += [f"nfoot_absent{cell} 0 vfoot 0 0 nmos_lvt l=20n nfin={footer}" for cell in range(footers_absent)]
    return lines, "vfoot"


# ---------------------------------------------------------------------------
# codes
# ---------------------------------------------------------------------------
def delay_levels(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise DeckError(f"delay code {code!r} is not an integer in 0..63")
    return {f"k{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def ctle_levels(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 8:
        raise DeckError(f"CTLE code {code!r} is not an integer in 0..7")
    return {f"c{bit}": (int(code) >> bit) & 1 for bit in range(3)}


def tap_levels(tap, code):
    """Sign and magnitude lines of an adaptive tap (0, 2, 3 or 4) in the ffe assembly's port names."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > TAP_FULL:
        raise DeckError(f"tap code {code!r} is not an integer in -{TAP_FULL}..{TAP_FULL}")
    if tap not in (0, 2, 3, 4):
        raise DeckError(f"tap {tap} has no code ports; the main tap is fixed at +{TAP_FULL}")
    levels = {f"t{tap}s": int(code < 0)}
    levels |= {f"t{tap}m{bit}": (abs(int(code)) >> bit) & 1 for bit in range(TAP_BITS)}
    return levels


def code_sources(levels):
    return [f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()]


def alter_lines(levels, vdd):
    return [f"alter v{name} dc = {vdd if level else 0}" for name, level in levels.items()]


# ---------------------------------------------------------------------------
# chain: source, rx_term, CTLE, FFE, TIA and slicers
# ---------------------------------------------------------------------------
def run_levels(ctle, taps, delay):
    levels = ctle_levels(ctle) | delay_levels(delay)
    for tap in (0, 2, 3, 4):
        levels |= tap_levels(tap, taps.get(tap, 0))
    return levels


def chain_deck(header, netlist, runs, vdd, points=POINTS, step=STEP_HZ, options=()):
    """AC deck of the data path from a 2 x 50 ohm source at the pads to the slicer inputs.

    RUNS holds (name, CTLE code, {tap: code}, delay code). Each run writes the pad voltage, the current
    into padp, the CTLE output, the TIA output and the five line nodes, all differential."""
    netlist_text = Path(netlist).read_text()
    bias, vfoot = bias_hookup(netlist_text, ["i_ctle", "i_tap0", "i_tap1", "i_tap2", "i_tap3", "i_tap4", "i_edac"],
                              footers_absent=2)
    ports = ("t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 t3s t3m0 t3m1 t3m2 t3m3 "
             "t4s t4m0 t4m1 t4m2 t4m3")
    text = ["* FREDA model chain, pads to slicer inputs, AC",
            f".include {header}",
            f".include {netlist}",
            f".include {FFE_ASSEMBLY}",
            "vdd vdd 0 {vdd}",
            *bias,
            *code_sources(run_levels(*runs[0][1:])),
            "",
            "* bench source behind 2 x 50 ohm",
            "vsp sp 0 dc 0 ac 0.5",
            "vsn sn 0 dc 0 ac -0.5",
            "rsp sp padp 50",
            "rsn sn padn 50",
            "",
            "* slice",
            "xterm padp padn inp inn vdd 0 rx_term",
            "xctle inp inn ctlep ctlen c0 c1 c2 i_ctle vdd 0 ctle",
            f"xffe ctlep ctlen yp yn k0 k1 k2 k3 k4 k5 {ports} "
            f"{vfoot} i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 vdd 0 ffe",
            "vck ck 0 0"]
    for name, plus, minus in SLICERS:
        text.append(f"x{name} yp yn ck {name} {name}b {plus} {minus} vdd 0 slicer")
        text += [f"cw_{name} {name} 0 {{1f*cscale}}", f"cw_{name}b {name}b 0 {{1f*cscale}}"]
    text += ["vb b0 0 0", "xedac b0 b0 b0 b0 b0 i_edac thp thn vdd 0 edac"]
    for node in ("inp", "inn", "ctlep", "ctlen", "yp", "yn", "thp", "thn", "ck"):
        text.append(f"cw_{node} {node} 0 {{1f*cscale}}")

    vectors = ["v(padp)-v(padn)", "i(vsp)", "v(ctlep)-v(ctlen)", "v(yp)-v(yn)"]
    vectors += [f"v(xffe.line{cell}p)-v(xffe.line{cell}n)" for cell in range(5)]
    nets = list(views.expected_lines(0, "xffe."))
    control = [".control", "option keepopinfo", *options, "op", "print i(vdd)",
               *views.op_record(f"{runs[0][0]}_first_op.txt", nets)]
    for name, ctle, taps, delay in runs:
        control += alter_lines(run_levels(ctle, taps, delay), vdd)
        control += [f"ac lin {points} {step:g} {points * step:g}",
                    f"wrdata {name}.txt {' '.join(vectors)}",
                    "setplot previous", *views.op_record(f"{name}_op.txt", nets)]
    control += [".endc", ".end"]
    return "\n".join(text + control) + "\n"


# ---------------------------------------------------------------------------
# replica: two cells with dummy taps and the PD
# ---------------------------------------------------------------------------
def replica_deck(header, netlist, delay_runs, vdd, points=POINTS, step=STEP_HZ, options=()):
    """AC deck of the replica. ck4 sits at mid-supply from its 50 ohm bench source and carries the AC
    stimulus, so rep_in passes it to the cells like data."""
    netlist_text = Path(netlist).read_text()
    bias, vfoot = bias_hookup(netlist_text, ["i_rep_in"], footers_absent=4)
    text = ["* FREDA model replica, AC",
            f".include {header}",
            f".include {netlist}",
            f".include {REP_ASSEMBLY}",
            "vdd vdd 0 {vdd}",
            *bias,
            *code_sources(delay_levels(delay_runs[0][1])),
            "vckp ckps 0 dc {vdd/2} ac 0.5",
            "vckn ckns 0 dc {vdd/2} ac -0.5",
            "rckp ckps ckp 50",
            "rckn ckns ckn 50",
            "cwckp ckp 0 {1f*cscale}",
            "cwckn ckn 0 {1f*cscale}",
            f"xrep ckp ckn k0 k1 k2 k3 k4 k5 i_rep_in {vfoot} vote voteb vdd 0 replica",
            "nvp vote_in vote vdd vdd pmos_lvt l=20n nfin=2",
            "nvn vote_in vote 0 0 nmos_lvt l=20n nfin=2",
            "cwvote vote 0 {1f*cscale}",
            "cwvoteb voteb 0 {1f*cscale}"]
    line = " ".join(f"v(xrep.line{cell}p)-v(xrep.line{cell}n)" for cell in range(3))
    nets = list(views.expected_lines(0, "xrep."))
    control = [".control", "option keepopinfo", *options, "op",
               *views.op_record(f"{delay_runs[0][0]}_first_op.txt", nets)]
    for name, code in delay_runs:
        control += alter_lines(delay_levels(code), vdd)
        control += [f"ac lin {points} {step:g} {points * step:g}",
                    f"wrdata {name}.txt {line}",
                    "setplot previous", *views.op_record(f"{name}_op.txt", nets)]
    control += [".endc", ".end"]
    return "\n".join(text + control) + "\n"


def clock_pwl(period, edge, stop, inverted=False):
    """Rail-to-rail square of PERIOD with linear EDGE (20 to 80 %), held at mid-supply until its first edge.

    Both legs start at mid-supply, so rep_in's output starts at zero differential and the line couplings
    charge to the running stimulus's own mean, which a start at a rail would offset by the whole swing."""
    ramp = edge / 0.6
    high = not inverted
    points = [(0.0, 0.5), (edge, 0.5), (edge + ramp, int(high))]
    time = edge + period / 2
    while time < stop:
        points += [(time, int(high)), (time + ramp, int(not high))]
        high = not high
        time += period / 2
    return " ".join(f"{moment:.4e} {{{level}*vdd}}" for moment, level in points)


def replica_transient_deck(header, netlist, code, stop, step=0.5e-12, data_name="replica_wave.txt"):
    """Transient of the replica at CODE with ck4 from a 50 ohm bench source, 15 ps edges."""
    netlist_text = Path(netlist).read_text()
    bias, vfoot = bias_hookup(netlist_text, ["i_rep_in"], footers_absent=4)
    period = 250e-12
    vectors = " ".join(f"v(xrep.line{cell}p)-v(xrep.line{cell}n)" for cell in range(3))
    return "\n".join([
        f"* FREDA model replica at code {code}, transient",
        f".include {header}",
        f".include {netlist}",
        f".include {REP_ASSEMBLY}",
        "vdd vdd 0 {vdd}",
        *bias,
        *code_sources(delay_levels(code)),
        f"vckp ckps 0 pwl({clock_pwl(period, 15e-12, stop)})",
        f"vckn ckns 0 pwl({clock_pwl(period, 15e-12, stop, inverted=True)})",
        "rckp ckps ckp 50",
        "rckn ckns ckn 50",
        "cwckp ckp 0 {1f*cscale}",
        "cwckn ckn 0 {1f*cscale}",
        f"xrep ckp ckn k0 k1 k2 k3 k4 k5 i_rep_in {vfoot} vote voteb vdd 0 replica",
        "nvp vote_in vote vdd vdd pmos_lvt l=20n nfin=2",
        "nvn vote_in vote 0 0 nmos_lvt l=20n nfin=2",
        "cwvote vote 0 {1f*cscale}",
        "cwvoteb voteb 0 {1f*cscale}",
        ".control",
        f"tran {step:.3e} {stop:.4e}",
        f"wrdata {data_name} {vectors}",
        ".endc",
        ".end"]) + "\n"


def noise_deck(header, netlist, ctle, taps, delay, vdd, start=10e6, stop=40e9):
    """Output noise of the chain at the slicer inputs at one set of codes, integrated from START to STOP.
    The 2 x 50 ohm source stays in, as the channel's own termination noise."""
    text = chain_deck(header, netlist, [("noise", ctle, taps, delay)], vdd)
    body = text[:text.index(".control")]
    return body + "\n".join([".control", f"noise v(yp,yn) vsp dec 20 {start:g} {stop:g}", "setplot noise2",
                             "print onoise_total", ".endc", ".end"]) + "\n"


def tap_offset_deck(header, netlist, mismatched, codes, seeds):
    """One copy a seed of the five taps at CODES on the TIA, each tap and TIA its own mismatched
    subcircuit from MISMATCHED(cell, name, seed), the taps' inputs at an inverter trip point as the
    line gives them. Prints the TIA output offset of each copy."""
    netlist_text = Path(netlist).read_text()
    lines = ["* FREDA model tap and TIA offset over fixed seeds",
             f".include {header}",
             f".include {netlist}",
             "vdd vdd 0 {vdd}",
             *bias_hookup(netlist_text, ["i_tap0", "i_tap1", "i_tap2", "i_tap3", "i_tap4"], footers_absent=6)[0],
             "nlinep vline vline vdd vdd pmos_lvt l=20n nfin=4",
             "nlinen vline vline 0 0 nmos_lvt l=20n nfin=4"]
    levels = {}
    for tap in range(5):
        if tap == 1:
            levels |= {"t1s": 0} | {f"t1m{bit}": 1 for bit in range(TAP_BITS)}
        else:
            levels |= tap_levels(tap, codes[tap])
    lines += code_sources(levels)
    # The line's fast operating points: at tt every offset matched ngspice's own sequence within 0.02 uV,
    # in 70 % of the CPU.
    control = [".control", *views.FAST_OP, "op"]
    for seed in seeds:
        for tap in range(5):
            name = f"tap_s{seed}_{tap}"
            lines.append(mismatched("tap", name, seed * 10 + tap))
            pins = " ".join([f"t{tap}s"] + [f"t{tap}m{bit}" for bit in range(TAP_BITS)])
            lines.append(f"x{name} vline vline sp{seed} sn{seed} {pins} i_tap{tap} vdd 0 {name}")
        lines.append(mismatched("tia", f"tia_s{seed}", seed * 10 + 9))
        lines.append(f"xtia_s{seed} sp{seed} sn{seed} op{seed} on{seed} vdd 0 tia_s{seed}")
        for node in (f"sp{seed}", f"sn{seed}", f"op{seed}", f"on{seed}"):
            lines.append(f"cw_{node} {node} 0 {{1f*cscale}}")
        control += [f"let offset{seed} = v(op{seed}) - v(on{seed})", f"print offset{seed}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# ---------------------------------------------------------------------------
# CTLE at the channel's swing: channel, rx_term, CTLE and the line's first two cells
# ---------------------------------------------------------------------------
def ctle_line_load(netlist_text, code, trip):
    """The FFE's front as the CTLE sees it: the coupling and the line bias sensed at cell 1's output,
    cells 1 and 2 with the decoder at CODE, taps 0 to 2 on the TIA (0 and 1 at +15, 2 at 0) and the
    input transconductors of cell 3 on diode loads after cell 2. The code lines rise after the first
    operating point and every line node starts at the trip point, as in the line's own transients."""
    fins = views.input_fins(netlist_text)
    thermometer = " ".join(f"t{line}" for line in range(1, 8))
    levels = tap_levels(0, TAP_FULL) | tap_levels(2, 0)
    text = [f"vk{bit} k{bit} 0 pwl(0 0 10p 0 30p {{{code >> bit & 1}*vdd}})" for bit in range(6)]
    text += code_sources(levels)
    text += ["ccouplep ctlep line0p {2p*cscale}",
             "ccouplen ctlen line0n {2p*cscale}",
             "rbiasp line0p linebias {500k*rscale}",
             "rbiasn line0n linebias {500k*rscale}",
             "rsensep line1p linebias {2meg*rscale}",
             "rsensen line1n linebias {2meg*rscale}",
             "cbias linebias 0 {0.15f*cscale}",
             f"xcode k3 k4 k5 {thermometer} vdd 0 dcode",
             f"xcell1 line0p line0n line1p line1n k0 k1 k2 {thermometer} vfoot vdd 0 dcell",
             f"xcell2 line1p line1n line2p line2n k0 k1 k2 {thermometer} vfoot vdd 0 dcell",
             "xtap0 line0p line0n sump sumn t0s t0m0 t0m1 t0m2 t0m3 i_tap0 vdd 0 tap",
             "xtap1 line1p line1n sump sumn 0 vdd vdd vdd vdd i_tap1 vdd 0 tap",
             "xtap2 line2p line2n sump sumn t2s t2m0 t2m1 t2m2 t2m3 i_tap2 vdd 0 tap",
             "xtia sump sumn outp outn vdd 0 tia",
             *views.input_stage_load("cell3", "line2p", "line2n", "vdd", fins)]
    text += [f"cwt{line} t{line} 0 {{1f*cscale*dlwire}}" for line in range(1, 8)]
    text += [f"cw_line{cell}{side} line{cell}{side} 0 {{1f*cscale*dlwire}}" for cell in range(3) for side in "pn"]
    text += ["cw_sump sump 0 {3f*cscale}", "cw_sumn sumn 0 {3f*cscale}"]

    # Start at the trip point, because from ngspice's own guess a cell can settle with a section latched.
    signal, plates = views.start_nets(netlist_text)
    starts = [f"v(line{cell}{side})={trip:.4f}" for cell in range(3) for side in "pn"]
    starts.append(f"v(linebias)={trip:.4f}")
    for cell in (1, 2):
        starts += [f"v(xcell{cell}.{net})={trip:.4f}" for net in signal]
        starts += [f"v(xcell{cell}.{net})=0" for net in plates]
    text += [".nodeset " + " ".join(starts[index:index + 8]) for index in range(0, len(starts), 8)]
    return text


def ctle_transient_deck(header, netlist, ctle, stimulus, stop, channel, code, trip, step=2e-12,
                        data_name="ctle_wave.txt"):
    """Transient of the bench source through the channel into rx_term and the CTLE at code CTLE, which
    drives the FFE's first two cells at delay code CODE with their taps on the TIA (ctle_line_load)."""
    netlist_text = Path(netlist).read_text()
    delay_levels(code)
    bias, _ = bias_hookup(netlist_text, ["i_ctle", "i_tap0", "i_tap1", "i_tap2"], footers_absent=views.FOOTERS - 2)
    text = [f"* FREDA model CTLE at code {ctle} on the channel, transient",
            f".include {header}",
            f".include {netlist}",
            f".include {channel}",
            "vdd vdd 0 {vdd}",
            *bias,
            *code_sources(ctle_levels(ctle)),
            "",
            "* bench source behind 2 x 50 ohm, channel and pads",
            *tx.channel_lines(stimulus),
            "",
            "* rx_term, CTLE and the line's front",
            "xterm padp padn inp inn vdd 0 rx_term",
            "xctle inp inn ctlep ctlen c0 c1 c2 i_ctle vdd 0 ctle",
            *ctle_line_load(netlist_text, code, trip)]
    for node in ("inp", "inn", "ctlep", "ctlen", "outp", "outn"):
        text.append(f"cw_{node} {node} 0 {{1f*cscale}}")
    vectors = "v(padp)-v(padn) v(ctlep)-v(ctlen) v(line0p)-v(line0n) v(line1p)-v(line1n)"
    control = [".control", f"tran {step:.3e} {stop:.4e}", f"wrdata {data_name} {vectors}", ".endc", ".end"]
    return "\n".join(text + control) + "\n"
