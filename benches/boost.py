# ---------------------------------------------------------------------------
# boost.py : CTLE plus FFE boost at 8 GHz over DC
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from freda import spice, views
from freda.measure import MeasurementError as PhaseError
from freda.measure import phase_delay
from ffe import FULL_SCALE, SLICER_INPUT_FF, SLICER_LOADS, MeasurementError, code_levels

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
COARSE_STEP = 8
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


def nearest_code(delays, target):
    """Index of the delay nearest target; the lower code wins a tie."""
    delays = np.asarray(delays, dtype=float) if delays is not None else None
    if delays is None or delays.ndim != 1 or delays.size == 0:
        raise MeasurementError("delays must be a non-empty vector")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("delays hold NaN or infinite values")
    return int(np.argmin(np.abs(delays - target)))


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
    for load in range(SLICER_LOADS):
        lines += [f"cslicerp{load} outp 0 {{{SLICER_INPUT_FF}f*cscale}}",
                  f"cslicern{load} outn 0 {{{SLICER_INPUT_FF}f*cscale}}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_control(codes, vdd):
    control = []
    for code in codes:
        control += [f"alter vk{bit} = {((code >> bit) & 1) * vdd:g}" for bit in range(DELAY_BITS)]
        control += ["ac dec 10 10meg 10g",
                    "let line0 = v(xffe.line0p) - v(xffe.line0n)",
                    "let line4 = v(xffe.line4p) - v(xffe.line4n)",
                    "let ctle = v(ctlep) - v(ctlen)",
                    "let out = v(outp) - v(outn)"]
        for vector in ("line0", "line4", "ctle", "out"):
            control += [f"let {vector}_re = real({vector})", f"let {vector}_im = imag({vector})"]
        control.append(f"wrdata boost{code}.txt " + " ".join(VECTORS))
    return control


def sweep(header, netlist, codes, name):
    """Cell delay, chain boost and CTLE boost at each delay code."""
    corner = spice.corner()
    spice.run(deck(header, netlist, sweep_control(codes, corner["vdd"])), name)
    results = {}
    for code in codes:
        data = spice.read_wrdata(spice.run_folder() / f"boost{code}.txt", VECTORS)
        line = (data["line4_re"] + 1j * data["line4_im"]) / (data["line0_re"] + 1j * data["line0_im"])
        delay = phase_delay(data["x"], line, DELAY_FREQUENCY) / LINE_CELLS
        chain = boost_db(data["x"], np.hypot(data["out_re"], data["out_im"]), LOW_FREQUENCY, BOOST_FREQUENCY)
        ctle = boost_db(data["x"], np.hypot(data["ctle_re"], data["ctle_im"]), LOW_FREQUENCY, BOOST_FREQUENCY)
        results[code] = (delay, chain, ctle)
    return results


def main():
    header, netlist = spice.header_and_netlist()
    top = (1 << DELAY_BITS) - 1
    try:
        # coarse codes first, then every code around the nearest one
        coarse = sweep(header, netlist, sorted(set(range(0, top, COARSE_STEP)) | {top}), "boost_coarse")
        codes = list(coarse)
        near = codes[nearest_code([coarse[code][0] for code in codes], TARGET_DELAY)]
        fine_codes = [code for code in range(max(near - COARSE_STEP + 1, 0), min(near + COARSE_STEP, top + 1))
                      if code not in coarse]
        results = {**coarse, **sweep(header, netlist, fine_codes, "boost_fine")}
        codes = sorted(results)
        code = codes[nearest_code([results[code][0] for code in codes], TARGET_DELAY)]
    except (spice.SimulationError, MeasurementError, PhaseError, OSError) as error:
        print(f"boost bench failed: {error}", file=sys.stderr)
        return 1

    delay, chain, ctle = results[code]
    print(f"slicer_load_ff = {SLICER_INPUT_FF}  (stand-in capacitor per slicer input, {SLICER_LOADS} per output)")
    print(f"ctle_code = {CTLE_CODE}")
    print(f"delay_code = {code}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"boost_db = {chain:.3f}")
    print(f"ctle_boost_db = {ctle:.3f}")
    print(f"ffe_boost_db = {chain - ctle:.3f}")
    print(f"codes_simulated = {len(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
