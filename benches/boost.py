# ---------------------------------------------------------------------------
# boost.py : CTLE plus FFE boost at 8 GHz over DC
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from freda import spice, views
from freda.measure import MeasurementError as PhaseError
from freda.measure import phase_delay
from ffe import FULL_SCALE, MeasurementError, code_levels, slicer_lines

CTLE_CODE = 7
DELAY_BITS = 6
LINE_CELLS = 4
TARGET_DELAY = 62.5e-12
DELAY_FREQUENCY = 4e9
BOOST_FREQUENCY = 8e9
# lowest point of the sweep, well above the 1 us couplings
LOW_FREQUENCY = 10e6
# pre-cursor, main (tied inside the FFE), three post-cursors
TAP_CODES = {0: -FULL_SCALE, 2: -FULL_SCALE, 3: FULL_SCALE, 4: -FULL_SCALE}
# Each operating point takes ngspice's own sequence without its transient fallback. On the delay cell of
# 73ca71f at ss, -10 C every stepping failed at code 48 and the 10 us fallback ran on for minutes there.
OPERATING_POINT = ["optran 1 1 1 0 0 0"]
VECTORS = ["line0_re", "line0_im", "line4_re", "line4_im", "ctle_re", "ctle_im", "out_re", "out_im"]


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def boost_db(freq, magnitude, low_hz, high_hz):
    """Gain at high_hz over gain at low_hz in dB, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float) if freq is not None else None
    magnitude = np.asarray(magnitude, dtype=float) if magnitude is not None else None
    if freq is None or magnitude is None:
        raise MeasurementError("freq or magnitude is missing")
    if freq.ndim != 1 or freq.size < 2 or magnitude.shape != freq.shape:
        raise MeasurementError(f"freq {freq.shape} and magnitude {magnitude.shape} must be matching vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("freq or magnitude holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("freq must be positive and increase, magnitude must be positive")
    for at in (low_hz, high_hz):
        if not freq[0] <= at <= freq[-1]:
            raise MeasurementError(f"{at:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    level = 20 * np.log10(magnitude)
    low, high = np.interp(np.log10([low_hz, high_hz]), np.log10(freq), level)
    return float(high - low)


def search_runs(low, high):
    """Most codes that bisect_code runs over low..high: both ends, then one a halving."""
    return 2 + math.ceil(math.log2(high - low)) if high - low > 1 else high - low + 1


def bisect_code(delay_at, target, low, high):
    """Code in low..high whose delay lies nearest target, for a delay that rises with the code.

    delay_at(code) gives the delay at one code. The end codes must bracket target, and every code
    visited must lie between the delays of the bracket it halves; otherwise the search raises rather
    than return a code. Returns the code and the delays of every code visited."""
    if isinstance(low, bool) or isinstance(high, bool) or not (isinstance(low, int) and isinstance(high, int)):
        raise MeasurementError(f"code range {low!r}..{high!r} is not a pair of integers")
    if high <= low:
        raise MeasurementError(f"code range {low}..{high} is empty")
    if not math.isfinite(target):
        raise MeasurementError(f"target delay {target!r} is not finite")
    delays = {}

    def visit(code):
        value = float(delay_at(code))
        if not math.isfinite(value):
            raise MeasurementError(f"delay at code {code} is {value}")
        delays[code] = value
        return value

    if visit(high) <= visit(low):
        raise MeasurementError(f"delay falls from {delays[low] * 1e12:.2f} ps at code {low} to "
                               f"{delays[high] * 1e12:.2f} ps at code {high}")
    if not delays[low] <= target <= delays[high]:
        raise MeasurementError(f"codes {low} to {high} delay {delays[low] * 1e12:.2f} to {delays[high] * 1e12:.2f} ps, "
                               f"so they cannot bracket {target * 1e12:.2f} ps")
    while high - low > 1:
        middle = (low + high) // 2
        value = visit(middle)
        if not delays[low] <= value <= delays[high]:
            raise MeasurementError(f"delay {value * 1e12:.2f} ps at code {middle} lies outside its bracket, "
                                   f"{delays[low] * 1e12:.2f} ps at code {low} to {delays[high] * 1e12:.2f} ps "
                                   f"at code {high}")
        if value < target:
            low = middle
        else:
            high = middle
    code = low if target - delays[low] <= delays[high] - target else high
    return code, delays


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def deck(header, netlist, control):
    lines = [
        "* boost bench: rx_term, ctle and ffe at maximum codes",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'spice' / 'ffe.sp'}",
        "",
        "* a shunt on every node, because the CTLE's wide devices can start the ff operating point singular",
        ".option rshunt=1e12",
        "",
        "* supply, bias and codes",
        "vdd vdd 0 {vdd}",
        "ictle vdd ibias_ctle {20u/rscale}",
    ]
    biases = [f"ibias_tap{tap}" for tap in range(5)]
    lines += [f"i{name} vdd {name} {{20u/rscale}}" for name in biases]
    lines += [f".nodeset v({name})={{vdd/2}}" for name in biases]
    lines += [f"vc{bit} c{bit} 0 {{{(CTLE_CODE >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += [f"vk{bit} k{bit} 0 0" for bit in range(DELAY_BITS)]
    tap_ports = []
    for tap, code in TAP_CODES.items():
        names = [f"t{tap}s"] + [f"t{tap}m{bit}" for bit in range(4)]
        lines += [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in zip(names, code_levels(code))]
        tap_ports += names
    lines += [
        "",
        "* source, 2 x 50 ohm, and 150 fF pads",
        "vsrc src 0 dc 0 ac 1",
        "esrcp drvp 0 src 0 0.5",
        "esrcn drvn 0 src 0 -0.5",
        "rsrcp drvp padp 50",
        "rsrcn drvn padn 50",
        "cpadp padp 0 {150f*cscale}",
        "cpadn padn 0 {150f*cscale}",
        "",
        "* receive chain",
        "xterm padp padn termp termn vdd 0 rx_term",
        "cwtermp termp 0 {1f*cscale}",
        "cwtermn termn 0 {1f*cscale}",
        "xctle termp termn ctlep ctlen c0 c1 c2 ibias_ctle vdd 0 ctle",
        "cwctlep ctlep 0 {1f*cscale}",
        "cwctlen ctlen 0 {1f*cscale}",
        "",
        "* the line's footers on the bias cell's gate line",
        *views.bias_view_lines(Path(netlist).read_text()),
        "xffe ctlep ctlen outp outn " + " ".join(f"k{bit}" for bit in range(DELAY_BITS)) + " "
        + " ".join(tap_ports) + " vfoot " + " ".join(biases) + " vdd 0 ffe",
        "cwoutp outp 0 {1f*cscale}",
        "cwoutn outn 0 {1f*cscale}",
    ]
    lines += ["", *slicer_lines("outp", "outn")]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def code_control(code, vdd):
    control = [f"alter vk{bit} = {((code >> bit) & 1) * vdd:g}" for bit in range(DELAY_BITS)]
    control += ["ac dec 10 10meg 10g",
                "let line0 = v(xffe.line0p) - v(xffe.line0n)",
                "let line4 = v(xffe.line4p) - v(xffe.line4n)",
                "let ctle = v(ctlep) - v(ctlen)",
                "let out = v(outp) - v(outn)"]
    for vector in ("line0", "line4", "ctle", "out"):
        control += [f"let {vector}_re = real({vector})", f"let {vector}_im = imag({vector})"]
    control.append(f"wrdata boost{code}.txt " + " ".join(VECTORS))
    return control


def code_response(header, netlist, code):
    """Cell delay, chain boost and CTLE boost at one delay code, from a run of its own."""
    spice.run(deck(header, netlist, [*OPERATING_POINT, *code_control(code, spice.corner()["vdd"])]),
              f"boost_code{code:02d}")
    data = spice.read_wrdata(spice.run_folder() / f"boost{code}.txt", VECTORS)
    line = (data["line4_re"] + 1j * data["line4_im"]) / (data["line0_re"] + 1j * data["line0_im"])
    delay = phase_delay(data["x"], line, DELAY_FREQUENCY) / LINE_CELLS
    chain = boost_db(data["x"], np.hypot(data["out_re"], data["out_im"]), LOW_FREQUENCY, BOOST_FREQUENCY)
    ctle = boost_db(data["x"], np.hypot(data["ctle_re"], data["ctle_im"]), LOW_FREQUENCY, BOOST_FREQUENCY)
    return delay, chain, ctle


def main():
    header, netlist = spice.header_and_netlist()
    top = (1 << DELAY_BITS) - 1
    results = {}

    def delay_at(code):
        results[code] = code_response(header, netlist, code)
        return results[code][0]

    try:
        code, _ = bisect_code(delay_at, TARGET_DELAY, 0, top)
    except (spice.SimulationError, MeasurementError, PhaseError, OSError) as error:
        print(f"boost bench failed: {error}", file=sys.stderr)
        return 1

    delay, chain, ctle = results[code]
    print(f"ctle_code = {CTLE_CODE}")
    print(f"delay_code = {code}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"boost_db = {chain:.3f}")
    print(f"ctle_boost_db = {ctle:.3f}")
    print(f"ffe_boost_db = {chain - ctle:.3f}")
    print(f"codes_simulated = {len(results)}")
    print(f"codes_allowed = {search_runs(0, top)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
