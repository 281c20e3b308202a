#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane_behavioural.py : PRBS7 lane on the behavioural views
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import time as clock
from pathlib import Path

# the ladder fit works on 2 x 2 matrices, where BLAS threads only contend
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np                                        # noqa: E402
from scipy.optimize import brentq                         # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import channel                                            # noqa: E402
from freda import fit, measure, plots, spice, tx          # noqa: E402

VIEWS       = ROOT / "spice" / "behavioural"
BITS        = 220
SEED        = 0x7F
UI          = tx.UI
CHECKED     = 127
STEP        = 1e-12
WIRE        = "{1f*cscale}"
DLEV_LSB    = 13e-3          # edac step into the slicer's 1 kohm
DCELL_TMIN  = 48e-12         # 4 GHz phase delay at codes 0 and 63 of the behavioural cell
DCELL_TMAX  = 78e-12

# delay cell candidates: sections, Q
STUDY = [(2, 0.6), (2, 0.7), (2, 0.8), (2, 0.9),
         (3, 0.6), (3, 0.65), (3, 0.7), (3, 0.75), (3, 0.8), (3, 0.9)]


# ---------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------
def header_path(folder):
    """The corner header from signoff, or a typical one for design runs."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    corner = spice.corner()
    path = folder / "header.sp"
    path.write_text(f".param vdd={corner['vdd']} rscale={corner['rscale']} cscale={corner['cscale']} "
                    f"dlwire={corner['dlwire']}\n.temp {corner['temp']}\n")
    return path


def includes(folder):
    lines = [f".include {header_path(folder)}", f".include {folder / 'channel.sp'}"]
    lines += [f".include {view}" for view in sorted(VIEWS.glob("*.sp"))]
    return "\n".join(lines)


def code_sources(prefix, names, bits):
    return "\n".join(f"V{prefix}{name} {prefix}{name} 0 {'{vdd}' if bit else '0'}"
                     for name, bit in zip(names, bits))


def dcell_code(delay):
    return int(np.clip(round((delay - DCELL_TMIN) / (DCELL_TMAX - DCELL_TMIN) * 63), 0, 63))


def dcell_wfix(sections, q, delay=UI, freq=4e9):
    """w0 times the code's delay that puts the 4 GHz phase delay of SECTIONS sections on DELAY."""
    omega = 2 * np.pi * freq

    def phase_delay(w0):
        return sections * np.arctan2(omega / (q * w0), 1 - (omega / w0) ** 2) / omega

    w0 = brentq(lambda w: phase_delay(w) - delay, 1e9, 1e13)
    return w0 * delay


def dcell_params(sections, q):
    if sections is None:
        return ""
    return f"sections={sections} q={q} wfix={dcell_wfix(sections, q):.4f}"


def front_end(ctle_code):
    """Pads, channel, pads, rx_term and CTLE from the source nodes tp/tn to cop/con."""
    return f"""Xpadt tp tn pads
Xchan tp tn chp chn channel
Xpadr chp chn pads
Xterm chp chn rxp rxn vdd 0 rx_term
Cw1 rxp 0 {WIRE}
Cw2 rxn 0 {WIRE}
{code_sources('c', '012', [(ctle_code >> bit) & 1 for bit in range(3)])}
Ibct vdd ibct {{20u/rscale}}
Xctle rxp rxn cop con c0 c1 c2 ibct vdd 0 ctle
Cw3 cop 0 {WIRE}
Cw4 con 0 {WIRE}"""


def ffe(codes, delay_code, params):
    """Coupling into the line, four delay cells, five taps and the TIA, out on yp/yn."""
    lines = ["Vlb lb 0 0.35",
             "Ccl0p cop l0p {1p*cscale}", "Ccl0n con l0n {1p*cscale}",
             "Rbl0p l0p lb {1meg*rscale}", "Rbl0n l0n lb {1meg*rscale}",
             code_sources("k", "012345", [(delay_code >> bit) & 1 for bit in range(6)])]
    for cell in range(1, 5):
        lines += [f"Ibd{cell} vdd ibd{cell} {{20u/rscale}}",
                  f"Xd{cell} l{cell - 1}p l{cell - 1}n l{cell}p l{cell}n k0 k1 k2 k3 k4 k5 ibd{cell} vdd 0 "
                  f"dcell {params}"]
    for tap, code in enumerate(codes):
        lines += [code_sources(f"t{tap}", ["s", "m0", "m1", "m2", "m3"], fit.tap_bits(code)),
                  f"Ibt{tap} vdd ibt{tap} {{20u/rscale}}",
                  f"Xt{tap} l{tap}p l{tap}n sp sn t{tap}s t{tap}m0 t{tap}m1 t{tap}m2 t{tap}m3 ibt{tap} vdd 0 tap"]
    for cell in range(5):
        lines += [f"Cwl{cell}p l{cell}p 0 {{1f*cscale*dlwire}}", f"Cwl{cell}n l{cell}n 0 {{1f*cscale*dlwire}}"]
    lines += ["Xtia sp sn yp yn vdd 0 tia"]
    lines += [f"Cw{net} {net} 0 {WIRE}" for net in ("sp", "sn", "yp", "yn")]
    return "\n".join(lines)


def back_end(clock_delay, dlev_code):
    """Clock buffer, divider, data and error slicers and the two demultiplexers."""
    period, edge = 2 * UI, 15e-12 / 0.6
    high = period / 2 - edge
    lines = [f"Vckp ckps 0 PULSE(0 {{vdd}} {clock_delay:.6e} {edge:.4e} {edge:.4e} {high:.6e} {period:.6e})",
             f"Vckn ckns 0 PULSE({{vdd}} 0 {clock_delay:.6e} {edge:.4e} {edge:.4e} {high:.6e} {period:.6e})",
             "Rckp ckps ckp 50", "Rckn ckns ckn 50",
             "Xclk ckp ckn ck0 ck180 vdd 0 clkbuf",
             "Vrst rstb 0 PWL(0 0 0.5n 0 0.52n {vdd})",
             "Xdiv ck0 rstb ck4 ck2g vdd 0 div",
             code_sources("b", "01234", [(dlev_code >> bit) & 1 for bit in range(5)])]
    for phase in ("0", "180"):
        q = " ".join(f"q{phase}_{k}" for k in range(4))
        eq = " ".join(f"eq{phase}_{k}" for k in range(4))
        lines += [f"Xsd{phase} yp yn ck{phase} d{phase} db{phase} nd{phase}p nd{phase}n vdd 0 slicer",
                  f"Xse{phase} yp yn ck{phase} e{phase} eb{phase} te{phase}p te{phase}n vdd 0 slicer",
                  f"Ibe{phase} vdd ibe{phase} {{20u/rscale}}",
                  f"Xed{phase} b0 b1 b2 b3 b4 ibe{phase} te{phase}p te{phase}n vdd 0 edac",
                  f"Xdm{phase} d{phase} e{phase} ck{phase} ck4 ck2g {q} {eq} vdd 0 demux4"]
    lines += [f"Cw{net} {net} 0 {WIRE}" for net in ("ck0", "ck180", "ck4", "ck2g", "d0", "d180", "e0", "e180")]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def pulse_response(folder, ctle_code):
    """Differential CTLE output for one isolated bit through the transmitter's de-emphasis,
    time counted from the start of the bit at the source."""
    main, post = tx.deemphasis_taps()
    start, ramp = 1e-9, tx.EDGE_2080 / 0.6
    corners = [0, start - ramp / 2, start + ramp / 2, start + UI - ramp / 2, start + UI + ramp / 2,
               start + 2 * UI - ramp / 2, start + 2 * UI + ramp / 2, 12e-9]
    diff = np.array([0, 0, main, main, post, post, 0, 0]) * tx.SWING_VPPD
    deck = f"""* FREDA behavioural pulse response
{includes(folder)}
Vdd vdd 0 {{vdd}}
{tx.pwl_source('Vtxp', 'txp', '0', corners, diff / 2)}
{tx.pwl_source('Vtxn', 'txn', '0', corners, -diff / 2)}
Rtxp txp tp 50
Rtxn txn tn 50
{front_end(ctle_code)}
.control
tran {STEP} 10n
wrdata pulse.txt v(cop,con)
.endc
.end
"""
    spice.run(deck, "pulse", folder)
    data = spice.read_wrdata(folder / "pulse.txt", ["ctle"])
    return data["x"] - start, data["ctle"] - data["ctle"][0]


def dcell_ac(folder, params, delays=(50e-12, 62.5e-12, 75e-12)):
    """Phase delay at 2, 4 and 8 GHz and gain at 8 GHz of one behavioural cell at the codes for DELAYS."""
    lines = [f"* FREDA behavioural delay cell, AC", includes(folder), "Vdd vdd 0 {vdd}",
             "Vip ip 0 dc 0.35 ac 0.5", "Vin in 0 dc 0.35 ac -0.5"]
    for index, delay in enumerate(delays):
        code = dcell_code(delay)
        lines += [code_sources(f"k{index}_", "012345", [(code >> bit) & 1 for bit in range(6)]),
                  f"Ib{index} vdd ib{index} {{20u/rscale}}",
                  f"Xd{index} ip in op{index} on{index} " + " ".join(f"k{index}_{b}" for b in range(6))
                  + f" ib{index} vdd 0 dcell {params}",
                  f"Ibl{index} vdd ibl{index} {{20u/rscale}}",
                  f"Xl{index} op{index} on{index} lp{index} ln{index} "
                  + " ".join(f"k{index}_{b}" for b in range(6)) + f" ibl{index} vdd 0 dcell {params}"]
    probes = " ".join(f"real(v(op{k},on{k})) imag(v(op{k},on{k}))" for k in range(len(delays)))
    lines += [".control", "ac lin 1601 1e7 16e9", f"wrdata dcell_ac.txt {probes}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "dcell_ac", folder)
    columns = [f"{part}{k}" for k in range(len(delays)) for part in ("re", "im")]
    data = spice.read_wrdata(folder / "dcell_ac.txt", columns)
    rows = []
    for k, delay in enumerate(delays):
        response = data[f"re{k}"] + 1j * data[f"im{k}"]
        at = measure.phase_delay(data["x"], response, [2e9, 4e9, 8e9])
        gain = 20 * np.log10(np.abs(np.interp(8e9, data["x"], response)))
        rows.append((dcell_code(delay), *at, gain))
    return rows


def run_lane(folder, stim, ctle_code, codes, delay_code, clock_delay, dlev_code, params):
    stop = stim.time[-1] + 4e-9
    names = ["y", "ck0", "ck2g", "ivdd"] + [f"q{phase}_{k}" for phase in ("0", "180") for k in range(4)]
    probes = ["v(yp,yn)", "v(ck0)", "v(ck2g)", "i(Vdd)"] + [f"v({name})" for name in names[4:]]
    deck = f"""* FREDA behavioural lane
{includes(folder)}
Vdd vdd 0 {{vdd}}
{tx.pwl_source('Vtxp', 'txp', '0', stim.time, stim.positive)}
{tx.pwl_source('Vtxn', 'txn', '0', stim.time, stim.negative)}
Rtxp txp tp 50
Rtxn txn tn 50
{front_end(ctle_code)}
{ffe(codes, delay_code, params)}
{back_end(clock_delay, dlev_code)}
.control
tran {STEP} {stop}
wrdata lane.txt {' '.join(probes)}
.endc
.end
"""
    spice.run(deck, "lane", folder)
    return spice.read_wrdata(folder / "lane.txt", names)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def slicer_eye(wave, stim, estimate, first):
    """Slot origin t0 that centres the eye at the slicer input, and that eye.

    The estimate from the pulse response can be a UI or so off, so whole-UI shifts around it are
    tried and the most open eye is kept."""
    best = None
    for shift in range(-2, 3):
        t0 = estimate + shift * UI
        eye = measure.eye(wave["x"], wave["y"], UI, t0, first, CHECKED, bits=stim.bits)
        if best is None or eye.height > best[1].height:
            best = (t0, eye)
    t0 = best[0] + (best[1].phase - 0.5) * UI
    return t0, measure.eye(wave["x"], wave["y"], UI, t0, first, CHECKED, bits=stim.bits)


def received_bits(wave, threshold):
    """din stream of both demultiplexers, one word a ck2g cycle, read halfway between load edges."""
    edges = measure.crossing_times(wave["x"], wave["ck2g"], threshold)
    capture = edges[:-1] + np.diff(edges) / 2
    even = measure.sample_outputs(wave["x"], [wave[f"q0_{k}"] for k in range(4)], capture, threshold)
    odd = measure.sample_outputs(wave["x"], [wave[f"q180_{k}"] for k in range(4)], capture, threshold)
    return measure.interleave(even, odd), capture


def lane(folder, ctle_code, taps, params, bits):
    """Two passes: the first finds the eye phase and the data level, the second runs on them."""
    vdd = spice.corner()["vdd"]
    stim = tx.stimulus(bits, SEED)
    last = len(stim.bits) - 2
    first = last - CHECKED
    estimate = tx.LEAD_IN + taps.sample_time + UI / 2
    delay_code = dcell_code(UI)
    clock_delay, dlev_code = 0.0, 16
    for _ in range(2):
        wave = run_lane(folder, stim, ctle_code, taps.codes, delay_code, clock_delay, dlev_code, params)
        origin, eye = slicer_eye(wave, stim, estimate, first)
        samples = np.interp(origin + (np.arange(first, last) + eye.phase) * UI, wave["x"], wave["y"])
        dlev_code = int(np.clip(round(np.mean(samples[stim.bits[first:last] == 1]) / DLEV_LSB), 0, 31))
        edges = measure.crossing_times(wave["x"], wave["ck0"], vdd / 2)
        clock_delay += (origin + eye.phase * UI - edges[len(edges) // 2]) % UI

    # the window ends before the source's last bit, which it holds, reaches the words
    din, capture = received_bits(wave, vdd / 2)
    window = (capture > origin + (first - 30) * UI) & (capture < origin + (last + 2) * UI)
    _, errors, compared = measure.align(din[np.repeat(window, 8)], stim.bits)
    return {"stim": stim, "wave": wave, "origin": origin, "eye": eye, "first": first, "last": last,
            "errors": errors, "compared": compared, "dlev_code": dlev_code, "delay_code": delay_code,
            "offset": measure.first_bit_offset(wave["x"], wave["y"], UI, origin, first, eye.phase, bits=stim.bits),
            "energy": measure.energy_pj_per_bit(wave["x"], wave["ivdd"], vdd, 1 / UI,
                                                origin + first * UI, origin + last * UI)}


def study(folder, ctle_code, taps, bits):
    """Delay cell section count and Q against the R4 targets and the lane eye."""
    stim = tx.stimulus(bits, SEED)
    last = len(stim.bits) - 2
    first = last - CHECKED
    estimate = tx.LEAD_IN + taps.sample_time + UI / 2
    print("study: sections q code delay_2g_ps delay_4g_ps delay_8g_ps gain_8g_db eye_mv eye_ui opening")
    for sections, q in STUDY:
        params = dcell_params(sections, q)
        wave = run_lane(folder, stim, ctle_code, taps.codes, dcell_code(UI), 0.0, 16, params)
        origin, eye = slicer_eye(wave, stim, estimate, first)
        samples = np.interp(origin + (np.arange(first, last) + eye.phase) * UI, wave["x"], wave["y"])
        level = np.mean(np.abs(samples))
        for code, d2, d4, d8, gain in dcell_ac(folder, params):
            print(f"study: {sections} {q:.2f} {code:2d} {d2 * 1e12:6.1f} {d4 * 1e12:6.1f} {d8 * 1e12:6.1f} "
                  f"{gain:6.2f} {eye.height * 1e3:6.1f} {eye.width:.3f} {eye.height / (2 * level):.3f}")


def main():
    parser = argparse.ArgumentParser(description="PRBS7 lane on the behavioural views")
    parser.add_argument("--sections", type=int, choices=(2, 3), help="delay cell sections (default: the view's)")
    parser.add_argument("--q", type=float, default=0.7, help="delay cell Q with --sections")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--study", action="store_true", help="compare delay cell candidates")
    args = parser.parse_args()
    started = clock.time()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane_behavioural")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_ladder(folder / "channel.sp")

    # CTLE code and taps from the behavioural channel and CTLE
    best = None
    for code in range(8):
        t_pulse, pulse = pulse_response(folder, code)
        trial = fit.fit_tap_codes(t_pulse, pulse, UI)
        ratio = (trial.main - trial.isi) / trial.main
        print(f"ctle_code_{code}_opening = {ratio:.3f}")
        if best is None or ratio > best[0]:
            best = (ratio, code, trial)
    _, ctle_code, taps = best
    print(f"ctle_code = {ctle_code}")
    print("tap_codes = " + " ".join(f"{code:+d}" for code in taps.codes))
    for index, code in enumerate(taps.codes):
        print(f"tap{index}_code = {code}")
    print(f"tap_phase_ps = {taps.phase * 1e12:.1f}")
    print(f"ctle_cursor_ps = {taps.sample_time * 1e12:.1f}")
    if args.study:
        study(folder, ctle_code, taps, args.bits)
        return 0

    params = dcell_params(args.sections, args.q)
    result = lane(folder, ctle_code, taps, params, args.bits)
    for code, d2, d4, d8, gain in dcell_ac(folder, params):
        print(f"dcell_code_{code}_delay_ps = {d2 * 1e12:.1f} {d4 * 1e12:.1f} {d8 * 1e12:.1f} (2, 4, 8 GHz), "
              f"gain_8g_db = {gain:.2f}")
    eye, wave = result["eye"], result["wave"]
    plots.eye_plot(wave["x"], wave["y"], UI, result["origin"], folder / "eye.png",
                   f"behavioural lane, {spice.corner()['name']}, slicer input", t_start=result["origin"] + result["first"] * UI,
                   t_stop=result["origin"] + result["last"] * UI, phase=eye.phase)

    print(f"delay_code = {result['delay_code']}")
    print(f"dlev_code = {result['dlev_code']}")
    print(f"bits_simulated = {len(result['stim'].bits)}")
    print(f"bits = {result['compared']}")
    print(f"errors = {result['errors']}")
    print(f"eye_height_mv = {eye.height * 1e3:.1f}")
    print(f"eye_width_ui = {eye.width:.3f}")
    print(f"eye_phase_ui = {eye.phase:.3f}")
    print(f"first_bit_offset_mv = {result['offset'] * 1e3:.2f}")
    print(f"budget_energy_pj_bit = {result['energy']:.3f}")
    print(f"run_seconds = {clock.time() - started:.0f}")
    return 0 if result["errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
