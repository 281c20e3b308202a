# ---------------------------------------------------------------------------
# ffe.py : tap linearity, TIA bandwidth, common mode and power
# ---------------------------------------------------------------------------
import re
import sys

import numpy as np

from freda import spice

TAPS = 5
MAIN_TAP = 1
MAGNITUDE_BITS = 4
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
INL_FREQUENCY = 100e6
SINE_FREQUENCY = 1e9
SMALL_VPPD = 0.02
LARGE_VPPD = 0.3
# 200 steps a period of the sine left the compression and the swing as at 1 ps steps
SINE_STEP = 5e-12
# edac code of the error slicers, near the data-1 level at every corner
ERROR_THRESHOLD_CODE = 12
MISMATCH_SEEDS = range(1, 31)
SIGMA_VT_ONE_FIN = 0.012
# alternating signs around the main tap give the most gain at 8 GHz
BOOST_CODES = (-FULL_SCALE, FULL_SCALE, -FULL_SCALE, FULL_SCALE, -FULL_SCALE)


class MeasurementError(ValueError):
    pass


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def _finite(values, name, minimum):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def inl_lsb(codes, gains):
    """Largest distance of the gains from the line through the end codes, in LSB of that line.

    codes are signed tap codes and may repeat (code 0 of either sign); gains are the signed
    small-signal gains measured at them. A line that does not rise with the code raises."""
    codes = _finite(codes, "codes", 3)
    gains = _finite(gains, "gains", 3)
    if codes.size != gains.size:
        raise MeasurementError(f"{codes.size} codes against {gains.size} gains")
    low, high = np.argmin(codes), np.argmax(codes)
    if codes[high] == codes[low]:
        raise MeasurementError("codes span no range")
    lsb = (gains[high] - gains[low]) / (codes[high] - codes[low])
    if lsb <= 0:
        raise MeasurementError(f"gain falls or stays flat with code (LSB {lsb:.4g}); a sign is swapped")
    line = gains[low] + (codes - codes[low]) * lsb
    return float(np.max(np.abs(gains - line)) / lsb)


def bandwidth_hz(freq, magnitude):
    """Frequency where the magnitude first falls 3 dB below its value at the lowest frequency.

    The crossing is interpolated in dB against log frequency. A response that never falls
    that far inside the sweep raises."""
    freq = _finite(freq, "freq", 2)
    magnitude = _finite(magnitude, "magnitude", 2)
    if freq.size != magnitude.size:
        raise MeasurementError(f"{freq.size} frequencies against {magnitude.size} magnitudes")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("freq must be positive and increase")
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    level = 20 * np.log10(magnitude)
    target = level[0] - 3.0
    below = np.flatnonzero(level < target)
    if below.size == 0:
        raise MeasurementError(f"the response stays within 3 dB up to {freq[-1]:.4g} Hz")
    k = below[0]
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(10 ** (np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))))


def group_linearity(zero, positive, negative):
    """INL and largest DNL in LSB over codes -15..+15, built from the gain at code 0 and at each group alone.

    positive and negative hold the gains of groups 1, 2, 4 and 8 units with s low and with s asserted."""
    zero = float(_finite([zero], "zero", 1)[0])
    positive = _finite(positive, "positive", MAGNITUDE_BITS)
    negative = _finite(negative, "negative", MAGNITUDE_BITS)
    if positive.size != MAGNITUDE_BITS or negative.size != MAGNITUDE_BITS:
        raise MeasurementError(f"need {MAGNITUDE_BITS} group gains of each sign")
    codes = np.arange(-FULL_SCALE, FULL_SCALE + 1)
    gains = []
    for code in codes:
        bits = np.array([(abs(code) >> bit) & 1 for bit in range(MAGNITUDE_BITS)])
        groups = negative if code < 0 else positive
        gains.append(zero + np.sum(bits * (groups - zero)))
    gains = np.array(gains)
    inl = inl_lsb(codes, gains)
    lsb = (gains[-1] - gains[0]) / (codes[-1] - codes[0])
    return inl, float(np.max(np.abs(np.diff(gains) / lsb - 1)))


def mismatched(subckt, new_name, rng):
    """Copy of a subcircuit under a new name with a threshold shift of sigma 12 mV/sqrt(nfin) on each device."""
    header = re.match(r"(?i)\.subckt\s+(\S+)", subckt or "")
    if not header:
        raise MeasurementError("no .subckt line in the text")

    def shift(match):
        nfin = int(match[1])
        return f"{match[0]} delvtrand={rng.normal(0, SIGMA_VT_ONE_FIN / np.sqrt(nfin)):.6f}"

    text, count = re.subn(r"(?m)^N\S+ .*?\bnfin=(\d+)", shift, subckt)
    if count == 0:
        raise MeasurementError(f"no devices in subcircuit {header[1]}")
    return re.sub(r"(?i)^\.subckt\s+\S+", f".subckt {new_name}", text, count=1)


def half_swing(values):
    """Half the peak-to-peak of a settled waveform."""
    values = _finite(values, "values", 2)
    return float(values.max() - values.min()) / 2


def compression_db(small_in, small_out, large_in, large_out):
    """Gain at the large swing over gain at the small swing, in dB (negative when it compresses)."""
    gains = []
    for name, swing_in, swing_out in (("small", small_in, small_out), ("large", large_in, large_out)):
        inputs, outputs = half_swing(swing_in), half_swing(swing_out)
        if inputs <= 0 or outputs <= 0:
            raise MeasurementError(f"the {name} run has no swing")
        gains.append(outputs / inputs)
    return float(20 * np.log10(gains[1] / gains[0]))


def code_levels(code, negative=None):
    """Levels (0 or 1) of s, m0..m3 for a signed tap code. negative sets s at code 0."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"tap code must be an integer, got {code!r}")
    if abs(code) > FULL_SCALE:
        raise MeasurementError(f"tap code {code} is outside -{FULL_SCALE}..{FULL_SCALE}")
    sign = code < 0 if negative is None else bool(negative)
    if code != 0 and sign != (code < 0):
        raise MeasurementError(f"sign {int(sign)} contradicts tap code {code}")
    magnitude = abs(int(code))
    return [int(sign)] + [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)]


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def clock_driver(phase, level):
    """Clock line ck{phase} held at LEVEL (0 or 1) through two inverters, as the clock buffer drives it."""
    return [f"vck{phase} ckideal{phase} 0 {{{int(level)}*vdd}}",
            f"rck{phase} ckideal{phase} ckin{phase} 50",
            f"nck{phase}ap ckm{phase} ckin{phase} vslicers vslicers pmos_lvt l=20n nfin=3",
            f"nck{phase}an ckm{phase} ckin{phase} 0 0 nmos_lvt l=20n nfin=2",
            f"nck{phase}bp ck{phase} ckm{phase} vslicers vslicers pmos_lvt l=20n nfin=8",
            f"nck{phase}bn ck{phase} ckm{phase} 0 0 nmos_lvt l=20n nfin=5",
            f"cwck{phase} ck{phase} 0 {{1f*cscale}}"]


def slicer_lines(outp, outn):
    """The lane's data and error slicers of both phases on the TIA outputs, with the error slicers' edac.

    The small-signal load is taken at the even phase's sampling instant: ck0 is held high, so the even
    slicers evaluate, and ck180 is held low, so the odd slicers precharge."""
    lines = ["* data and error slicers of both phases, on a supply of their own",
             "vslicers vslicers 0 {vdd}",
             *clock_driver(0, 1),
             *clock_driver(180, 0)]
    lines += [f"vth{bit} th{bit} 0 {{{(ERROR_THRESHOLD_CODE >> bit) & 1}*vdd}}" for bit in range(5)]
    lines += ["ithref vslicers thref {20u/rscale}",
              "xedac th0 th1 th2 th3 th4 thref thp thn vslicers 0 edac",
              "cwthp thp 0 {1f*cscale}",
              "cwthn thn 0 {1f*cscale}"]
    for name, phase, thresholds in (("deven", 0, "0 0"), ("dodd", 180, "0 0"),
                                    ("eeven", 0, "thp thn"), ("eodd", 180, "thp thn")):
        lines += [f"vin{name}p {outp} {name}p 0",
                  f"vin{name}n {outn} {name}n 0",
                  f"x{name} {name}p {name}n ck{phase} {name} {name}b {thresholds} vslicers 0 slicer",
                  f"cw{name} {name} 0 {{1f*cscale}}",
                  f"cw{name}b {name}b 0 {{1f*cscale}}"]
    return lines


def code_sources(tap, code):
    names = ["s"] + [f"m{bit}" for bit in range(MAGNITUDE_BITS)]
    return [f"v{name}{tap} {name}{tap} 0 {{{level}*vdd}}" for name, level in zip(names, code_levels(code))]


def alter_code(tap, code, negative=None):
    names = ["s"] + [f"m{bit}" for bit in range(MAGNITUDE_BITS)]
    vdd = spice.corner()["vdd"]
    return [f"alter v{name}{tap} = {level * vdd:g}" for name, level in zip(names, code_levels(code, negative))]


def deck(header, netlist, codes, control, stimulus_tap=None, inject=False, sine_vppd=None):
    lines = [
        "* ffe bench: five taps on the tia",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Direct iteration never finds this operating point, so the run starts at gmin stepping, in steps",
        "* of 100, which reached the same point at ff in a fifth of the default sequence's iterations.",
        ".options noopiter gminfactor=100",
        "",
        "* supplies and bias",
        "vdd vdd 0 {vdd}",
        "vddtap vddtap 0 {vdd}",
        "vddtia vddtia 0 {vdd}",
        "",
        "* line stand-in, a 1 kohm source biased at an inverter trip point like the delay line",
        "Nlinep vline vline vdd vdd pmos_lvt l=20n nfin=4",
        "Nlinen vline vline 0 0 nmos_lvt l=20n nfin=4",
        "Cline vline 0 {0.15f*cscale}",
    ]
    for tap in range(TAPS):
        level = 1 if tap == stimulus_tap else 0
        sine = f" sin(0 {sine_vppd / 2:g} {SINE_FREQUENCY:g})" if sine_vppd and level else ""
        lines += [
            f"vsrc{tap} src{tap} 0 dc 0 ac {level}{sine}",
            f"esrcp{tap} drvp{tap} 0 src{tap} 0 0.5",
            f"esrcn{tap} drvn{tap} 0 src{tap} 0 -0.5",
            f"rsrcp{tap} drvp{tap} cpl{tap}p {{1k*rscale}}",
            f"rsrcn{tap} drvn{tap} cpl{tap}n {{1k*rscale}}",
            f"ccplp{tap} cpl{tap}p in{tap}p {{2p*cscale}}",
            f"ccpln{tap} cpl{tap}n in{tap}n {{2p*cscale}}",
            f"rbiasp{tap} in{tap}p vline {{500k*rscale}}",
            f"rbiasn{tap} in{tap}n vline {{500k*rscale}}",
            f"cwinp{tap} in{tap}p 0 {{1f*cscale}}",
            f"cwinn{tap} in{tap}n 0 {{1f*cscale}}",
            f"vprobep{tap} in{tap}p tapin{tap}p 0",
            f"vproben{tap} in{tap}n tapin{tap}n 0",
        ]
    lines += ["", "* taps and codes",
              "* the nodesets start each bias diode on, because a cold ff start finds them singular at 0 V"]
    for tap, code in enumerate(codes):
        supply = "vddtap" if tap == MAIN_TAP else "vdd"
        lines += code_sources(tap, code)
        lines += [f"xtap{tap} tapin{tap}p tapin{tap}n sump sumn s{tap} m0{tap} m1{tap} m2{tap} m3{tap} "
                  f"ibias{tap} {supply} 0 tap",
                  f"ibias{tap} vdd ibias{tap} {{20u/rscale}}",
                  f".nodeset v(ibias{tap})={{vdd/2}}",
                  f"cwsump{tap} sump 0 {{1f*cscale}}",
                  f"cwsumn{tap} sumn 0 {{1f*cscale}}"]
    lines += [
        "",
        "* tia and slicers",
        f"iinject sump sumn dc 0 ac {1 if inject else 0}",
        "xtia sump sumn outp outn vddtia 0 tia",
        "cwoutp outp 0 {1f*cscale}",
        "cwoutn outn 0 {1f*cscale}",
    ]
    lines += ["", *slicer_lines("outp", "outn")]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def linearity(header, netlist):
    sweep = [(code, code < 0) for code in range(-FULL_SCALE, 0)] + [(0, True), (0, False)]
    sweep += [(code, False) for code in range(1, FULL_SCALE + 1)]
    control = []
    for index, (code, negative) in enumerate(sweep):
        control += alter_code(MAIN_TAP, code, negative)
        control += [f"ac lin 1 {INL_FREQUENCY:g} {INL_FREQUENCY:g}",
                    f"let gain{index} = real(v(outp) - v(outn))",
                    f"print gain{index}",
                    f"let admittance = i(vprobep{MAIN_TAP}) / v(tapin{MAIN_TAP}p)",
                    f"let cin{index} = imag(admittance) / (2 * pi * {INL_FREQUENCY:g})",
                    f"print cin{index}"]
        if code == FULL_SCALE:
            for name, phase in (("deven", "sampling"), ("dodd", "precharge")):
                control += [f"let slicer_{phase} = imag(i(vin{name}p) / v(outp)) / (2 * pi * {INL_FREQUENCY:g})",
                            f"print slicer_{phase}"]
            control += ["op",
                        "let tap_current = -i(vddtap)",
                        "let tia_current = -i(vddtia)",
                        "print tap_current tia_current"]
    codes = [0] * TAPS
    log = spice.run(deck(header, netlist, codes, control, stimulus_tap=MAIN_TAP), "linearity")
    names = [f"gain{index}" for index in range(len(sweep))]
    capacitances = [f"cin{index}" for index in range(len(sweep))]
    values = spice.measures(log, names + capacitances + ["tap_current", "tia_current", "slicer_sampling",
                                                         "slicer_precharge"])
    gains = [values[name] for name in names]
    values["cin"] = [values[name] for name in capacitances]
    return [code for code, _ in sweep], gains, values


def bandwidth(header, netlist):
    """Transimpedance with every tap at full scale, and the output common mode there."""
    control = ["op", "let out_cm = (v(outp) + v(outn)) / 2", "print out_cm",
               "ac dec 40 10meg 200g", "let magnitude = abs(v(outp) - v(outn))", "wrdata bandwidth.txt magnitude"]
    log = spice.run(deck(header, netlist, BOOST_CODES, control, inject=True), "bandwidth")
    data = spice.read_wrdata(spice.run_folder() / "bandwidth.txt", ["magnitude"])
    return data["x"], data["magnitude"], spice.measures(log, ["out_cm"])["out_cm"]


def compression(header, netlist):
    """Main tap at full scale, driven at a small and at the largest line swing."""
    codes = [0] * TAPS
    codes[MAIN_TAP] = FULL_SCALE
    waves = {}
    for name, vppd in (("small", SMALL_VPPD), ("large", LARGE_VPPD)):
        control = [f"tran 1p 4n 2n {SINE_STEP:g}",
                   f"let line = v(tapin{MAIN_TAP}p) - v(tapin{MAIN_TAP}n)",
                   "let out = v(outp) - v(outn)",
                   f"wrdata {name}.txt line out"]
        spice.run(deck(header, netlist, codes, control, stimulus_tap=MAIN_TAP, sine_vppd=vppd), f"sine_{name}")
        waves[name] = spice.read_wrdata(spice.run_folder() / f"{name}.txt", ["line", "out"])
    return waves


def mismatch(header, netlist):
    """Worst INL and DNL of the main tap over fixed seeds, each device shifted by its own delvtrand."""
    cells = netlist.read_text()
    match = re.search(r"(?ms)^\.subckt tap .*?^\.ends", cells)
    if not match:
        raise MeasurementError(f"{netlist} holds no tap subcircuit")
    codes = ([(1 << bit, False) for bit in range(MAGNITUDE_BITS)] + [(1 << bit, True) for bit in range(MAGNITUDE_BITS)]
             + [(0, False)])
    control = []
    for index, (magnitude, negative) in enumerate(codes):
        control += alter_code(MAIN_TAP, -magnitude if negative else magnitude, negative)
        control += [f"ac lin 1 {INL_FREQUENCY:g} {INL_FREQUENCY:g}",
                    f"let gain{index} = real(v(outp) - v(outn))",
                    f"print gain{index}"]
    folder = spice.run_folder()
    worst_inl, worst_dnl = 0.0, 0.0
    for seed in MISMATCH_SEEDS:
        sample = folder / f"cells_seed{seed}.spice"
        sample.write_text(cells + "\n" + mismatched(match[0], "tap_sample", np.random.default_rng(seed)) + "\n")
        text = deck(header, sample, [0] * TAPS, control, stimulus_tap=MAIN_TAP)
        text = text.replace(f"ibias{MAIN_TAP} vddtap 0 tap\n", f"ibias{MAIN_TAP} vddtap 0 tap_sample\n")
        if "0 tap_sample\n" not in text:
            raise MeasurementError("the main tap instance was not found in the deck")
        log = spice.run(text, f"mismatch_seed{seed}")
        gains = spice.measures(log, [f"gain{index}" for index in range(len(codes))])
        values = [gains[f"gain{index}"] for index in range(len(codes))]
        inl, dnl = group_linearity(values[-1], values[:MAGNITUDE_BITS], values[MAGNITUDE_BITS:-1])
        worst_inl, worst_dnl = max(worst_inl, inl), max(worst_dnl, dnl)
    return worst_inl, worst_dnl


def main():
    if sys.argv[1:] == ["mismatch"]:
        return main_mismatch()
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    try:
        codes, gains, values = linearity(header, netlist)
        freq, transimpedance, out_cm = bandwidth(header, netlist)
        waves = compression(header, netlist)
        inl = inl_lsb(codes, gains)
        bw = bandwidth_hz(freq, transimpedance)
        squeeze = compression_db(waves["small"]["line"], waves["small"]["out"],
                                 waves["large"]["line"], waves["large"]["out"])
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"ffe bench failed: {error}", file=sys.stderr)
        return 1

    lsb = (gains[-1] - gains[0]) / (2 * FULL_SCALE)
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain_full_scale = {gains[-1]:.4f}")
    print(f"gain_lsb = {lsb:.5f}")
    print(f"tia_bw_ghz = {bw / 1e9:.3f}")
    print(f"transimpedance_ohm = {transimpedance[0]:.1f}")
    print(f"tia_peaking_db = {20 * np.log10(transimpedance.max() / transimpedance[0]):.3f}")
    print(f"out_cm_v = {out_cm:.4f}")
    print(f"tap_cin_min_ff = {min(values['cin']) * 1e15:.3f}")
    print(f"tap_cin_max_ff = {max(values['cin']) * 1e15:.3f}")
    print(f"slicer_cin_sampling_ff = {values['slicer_sampling'] * 1e15:.3f}")
    print(f"slicer_cin_precharge_ff = {values['slicer_precharge'] * 1e15:.3f}")
    print(f"compression_db = {squeeze:.3f}")
    print(f"main_swing_mv = {half_swing(waves['large']['out']) * 1e3:.1f}")
    print(f"tap_power_mw = {values['tap_current'] * corner['vdd'] * 1e3:.4f}")
    print(f"tia_power_mw = {values['tia_current'] * corner['vdd'] * 1e3:.4f}")
    return 0


def main_mismatch():
    header, netlist = spice.header_and_netlist()
    try:
        inl, dnl = mismatch(header, netlist)
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"ffe mismatch bench failed: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(MISMATCH_SEEDS)}")
    print(f"sigma_vt_one_fin_mv = {SIGMA_VT_ONE_FIN * 1e3:g}")
    print(f"inl_worst_lsb = {inl:.4f}")
    print(f"dnl_worst_lsb = {dnl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
