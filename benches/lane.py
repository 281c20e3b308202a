# ---------------------------------------------------------------------------
# lane.py : transistor lane bench, PRBS7 through channel and slice
# ---------------------------------------------------------------------------
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from channel import ladder, rlgc                 # noqa: E402
from freda import measure, spice, tx, views      # noqa: E402
from freda.fit import fit_tap_responses           # noqa: E402

# ---------------------------------------------------------------------------
# run settings
# ---------------------------------------------------------------------------
UI             = tx.UI
FLIGHT         = rlgc.flight_time()
LEAD_IN        = 0.25e-9     # s at 0 V differential before the first bit
FLIGHT_BITS    = 64          # flight, fill and alignment ahead of the checked bits
CHECKED_BITS   = 127
TAIL_BITS      = 16          # bits still in the slice when the run stops
DEMUX_LATENCY  = 1.5e-9      # s from a cursor to its word at the demultiplexer outputs
STEP           = 2e-12     # s, largest time step: within 3 mV of a 1 ps run over a 387 mV swing at tt, 1.6x faster
CLOCK_EDGE     = 15e-12      # bench clock 20..80 % edge
CLOCK_OHMS     = 50.0
RESET_RELEASE  = 0.30e-9
CTLE_CODE      = 7
MAIN_CODE      = 15
PROBE_CODE     = 8           # tap code that measures each adaptive tap's response
EDAC_CODE      = 12          # near the data-1 level at every corner
TARGET_DELAY_PS = 62.5

# pulse responses: one run for the main tap alone and one for each adaptive tap added at PROBE_CODE,
# run side by side as separate single-thread ngspice processes
PROBE_TAPS     = (0, 2, 3, 4)
WINDOW_UI      = (-4, 29)    # response window around the pulse's arrival

# short PRBS run on the data path that places the clock at the eye centre
PHASE_BITS     = 112
PHASE_FIRST    = 48
PHASE_CHECKED  = 56
GRID_STEP      = 2           # code step of the coarse tap search

# slice supplies, each behind its own ammeter (the TIA is fed with the FFE)
SUPPLIES       = ["ctle", "ffe", "slicers", "clkbuf", "div", "demux", "replica", "bias"]
FRONT_SUPPLIES = ["ctle", "ffe", "slicers", "clkbuf", "div", "bias"]
DIN            = [f"v(din{i})" for i in range(8)]
LINE           = {node: f"v(xrx.xfront.xffe.{node})" for node in
                  ("line0p", "line0n", "line1p", "line1n", "line4p", "line4n")}
DATA_LAG       = (120e-12, 300e-12)    # cell 1 to cell 4 output, three cells of 40 to 100 ps

CODE_PORTS = ("c0 c1 c2 k0 k1 k2 k3 k4 k5 t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 "
              "t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3 b0 b1 b2 b3 b4")


# ---------------------------------------------------------------------------
# bench sources
# ---------------------------------------------------------------------------
def bits_code(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_levels(settings):
    """Register levels by port name: CTLE, delay, the four adaptive taps and the error threshold."""
    levels = dict(zip(["c0", "c1", "c2"], bits_code(settings["ctle"], 3)))
    levels |= dict(zip([f"k{i}" for i in range(6)], bits_code(settings["delay"], 6)))
    for tap in PROBE_TAPS:
        code = int(settings["taps"][tap])
        levels[f"t{tap}s"] = 1 if code < 0 else 0
        levels |= dict(zip([f"t{tap}m{i}" for i in range(4)], bits_code(abs(code), 4)))
    levels |= dict(zip([f"b{i}" for i in range(5)], bits_code(settings["edac"], 5)))
    return levels


def code_sources(settings):
    """Static code levels as bench sources."""
    return [f"Vcode_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in code_levels(settings).items()]


def clock_source(delay):
    """Ideal 8 GHz differential clock behind 50 ohm per side, rail to rail."""
    period = 2 * UI
    ramp = CLOCK_EDGE / 0.6
    high = period / 2 - ramp
    return [
        f"Vckp ckp_src 0 PULSE(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} {high:.6e} {period:.6e})",
        f"Vckn ckn_src 0 PULSE({{vdd}} 0 {delay:.6e} {ramp:.4e} {ramp:.4e} {high:.6e} {period:.6e})",
        f"Rckp ckp_src ckp {CLOCK_OHMS:g}",
        f"Rckn ckn_src ckn {CLOCK_OHMS:g}",
    ]


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def deck(stimulus, settings, stop, title, probes, initial, top, supplies, waves="waves.txt"):
    """Transmitter, channel and pads, bench clock, reference current, reset and codes around TOP."""
    header, netlist = spice.header_and_netlist()
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'ffe.sp'}",
        f".include {ROOT / 'spice' / 'clocks.sp'}",
        f".include {ROOT / 'spice' / 'replica.sp'}",
        f".include {ROOT / 'spice' / 'rx.sp'}",
        ".include channel.sp",
        "",
        "* slice supply and ammeters",
        "Vdd vdd 0 {vdd}",
        *[f"Vam_{name} vdd vdd_{name} 0" for name in supplies],
        "Vbench vbench 0 {vdd}",
        "",
        "* bench transmitter behind 2 x 50 ohm",
        tx.pwl_source("Vtxp", "txp", "0", stimulus.time, stimulus.positive),
        tx.pwl_source("Vtxn", "txn", "0", stimulus.time, stimulus.negative),
        "Rtxp txp chp 50",
        "Rtxn txn chn 50",
        "Xpad_near chp chn pads",
        "Xchannel chp chn padp padn channel",
        "Xpad_far padp padn pads",
        "",
        "* bench clock, reference current, reset and codes",
        *clock_source(settings["clock_delay"]),
        "Iref vbench iref {20u/rscale}",
        f"Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {{vdd}})",
        *code_sources(settings),
        "",
        *top,
        "",
        *initial,
        f".tran {STEP:.3e} {stop:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {waves} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lane_top():
    ports = " ".join(f"vdd_{name}" for name in SUPPLIES)
    return [f"Xrx padp padn ckp ckn iref rstb {CODE_PORTS}",
            "+ yp yn din0 din1 din2 din3 din4 din5 din6 din7 err0 err1 err2 err3 err4 err5 err6 err7",
            f"+ ck0 ck180 ck2g vote {ports} 0 rx"]


def front_top():
    """The data path up to the slicers with its clock buffer, divider and bias, for the pulse run."""
    ports = " ".join(f"vdd_{name}" for name in FRONT_SUPPLIES)
    return [f"Xrx padp padn ckp ckn iref rstb {CODE_PORTS} yp yn deven eeven dodd eodd ck0 ck180 ck2g",
            f"+ {ports} 0 ck4 ck4b i_rep_in vfoot rx_front"]


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not names or data.shape[1] != len(names) or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: {data.shape} values for {len(names)} vectors")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# characterisation at the corner
# ---------------------------------------------------------------------------
def settled_bias(folder):
    """Outputs and loop voltages of a bias-only transient from zero current at this corner."""
    header, netlist = spice.header_and_netlist()
    return views.run_bias(header, netlist, folder)[1]


def bias_start(values, instance):
    """.ic line that starts the bias loop of INSTANCE at its settled voltages."""
    return views.settled_ic(values, instance)


def delay_code(folder):
    """Code whose four-cell line has the phase delay nearest 62.5 ps a cell at 4 GHz, with the cells on
    the bias cell's gate line. It stands in for the delay-lock loop until the logic closes it."""
    header, netlist = spice.header_and_netlist()
    start = views.bias_operating_point(header, netlist, folder)
    codes = range(64)
    text = views.line_deck(header, netlist, codes, start)
    views.check_convergence(spice.run(text, "lane_delay", folder))
    band, _, _ = views.measure_line(folder, codes)
    code = int(np.argmin(np.abs(band[:, 1] - TARGET_DELAY_PS)))
    return code, float(band[code, 1])


def pulse_stimulus(start):
    """A single-bit pulse of one transition level from 0 V differential."""
    ramp = tx.EDGE_2080 / 0.6
    level = tx.deemphasis_taps()[0] * tx.SWING_VPPD
    time = [0.0, start - ramp / 2, start + ramp / 2, start + UI - ramp / 2, start + UI + ramp / 2, start + 2 * UI]
    value = [0.0, 0.0, level, level, 0.0, 0.0]
    return tx.Stimulus(np.ones(1, dtype=np.int8), np.array([start + UI / 2]), np.array(time), np.array(value), 0.0)


def pulse_responses(settings, folder, corner, initial):
    """Main and per-tap pulse responses at the TIA output, on transistors with the clock running. The main
    tap is measured alone, and each adaptive tap as the difference of a run with it at PROBE_CODE from the
    main run; all five runs start alike, so the start-up of the clocks and bias cancels in the difference.
    Times are from the pulse's arrival at the far pads."""
    arrival = LEAD_IN + FLIGHT
    stop = arrival + (WINDOW_UI[1] + 1) * UI
    probes = ["v(yp)", "v(yn)", "v(ck0)"]
    runs = [("main", settings)]
    for tap in PROBE_TAPS:
        codes = [0] * 5
        codes[1] = settings["taps"][1]
        codes[tap] = PROBE_CODE
        runs.append((f"tap{tap}", dict(settings, taps=codes)))

    def simulate(run):
        name, run_settings = run
        text = deck(pulse_stimulus(LEAD_IN), run_settings, stop, f"FREDA lane pulse response {name}, {corner['name']}",
                    probes, initial, front_top(), FRONT_SUPPLIES, waves=f"pulse_{name}.txt")
        spice.run(text, f"lane_pulse_{name}", folder)
        return read_waves(folder / f"pulse_{name}.txt")

    with ThreadPoolExecutor(len(runs)) as pool:
        results = list(pool.map(simulate, runs))
    window = np.arange(WINDOW_UI[0] * UI, WINDOW_UI[1] * UI, UI / 32)
    segments = []
    for waves in results:
        time, diff = waves["time"], waves["v(yp)"] - waves["v(yn)"]
        before = (time > arrival + (WINDOW_UI[0] - 2) * UI) & (time < arrival + WINDOW_UI[0] * UI)
        if not np.any(before):
            raise spice.SimulationError("no quiet stretch before the pulse to take its baseline from")
        segments.append(np.interp(arrival + window, time, diff) - np.mean(diff[before]))
    main = segments[0]
    taps = {tap: segments[index + 1] - main for index, tap in enumerate(PROBE_TAPS)}
    ck0 = measure.crossing_times(results[0]["time"], results[0]["v(ck0)"], corner["vdd"] / 2, rising=True)
    return window, main, taps, ck0


def superposed(window, main, taps, codes, bits):
    """TIA output for BITS from the measured responses, taken as linear in the tap codes and in the
    transmitter levels (de-emphasis included). Time is from the first bit's arrival at the far pads."""
    response = main + sum(codes[tap] / PROBE_CODE * taps[tap] for tap in PROBE_TAPS)
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    transition, post = tx.deemphasis_taps()
    weights = (transition * symbols + post * np.concatenate([[0.0], symbols[:-1]])) / transition
    time = np.arange(WINDOW_UI[0] * UI, (len(bits) + WINDOW_UI[1]) * UI, UI / 32)
    wave = np.zeros_like(time)
    for index, weight in enumerate(weights):
        wave += weight * np.interp(time - index * UI, window, response, left=0.0, right=0.0)
    return time, wave


def choose_codes(window, main, taps, fit, bits):
    """Tap codes with the largest predicted eye area (height times width) over the checked bits: a coarse
    grid around the zero-forcing fit, then steps of two and one code on each tap."""
    t0 = fit.sample_time - UI / 2

    def score(codes):
        time, wave = superposed(window, main, taps, codes, bits)
        try:
            eye = measure.eye(time, wave, UI, t0, FLIGHT_BITS, CHECKED_BITS, bits=bits)
        except measure.MeasurementError:
            return -np.inf
        return eye.height * eye.width if eye.height > 0 else eye.height

    start = {tap: fit.codes[tap] for tap in PROBE_TAPS}
    best = (score(start), start)
    grid = [range(-3 * GRID_STEP, 3 * GRID_STEP + 1, GRID_STEP)] * len(PROBE_TAPS)
    for moves in np.array(np.meshgrid(*grid)).reshape(len(PROBE_TAPS), -1).T:
        trial = {tap: int(np.clip(start[tap] + move, -15, 15)) for tap, move in zip(PROBE_TAPS, moves)}
        value = score(trial)
        if value > best[0]:
            best = (value, trial)
    for spread in (2, 1):
        improved = True
        while improved:
            improved = False
            for tap in PROBE_TAPS:
                for move in (-spread, spread):
                    trial = dict(best[1])
                    trial[tap] = int(np.clip(trial[tap] + move, -15, 15))
                    value = score(trial)
                    if value > best[0]:
                        best, improved = (value, trial), True
    return [best[1][0], MAIN_CODE, best[1][2], best[1][3], best[1][4]]


def eye_phase(settings, folder, corner, initial, latency):
    """Eye of a short PRBS7 run on the data path at the chosen codes: the time of its centre after the
    first bit's arrival, its height and its width."""
    stim = tx.stimulus(PHASE_BITS, lead_in=LEAD_IN)
    stop = LEAD_IN + latency + PHASE_BITS * UI
    text = deck(stim, settings, stop, f"FREDA lane eye phase, {corner['name']}", ["v(yp)", "v(yn)"], initial,
                front_top(), FRONT_SUPPLIES)
    spice.run(text, "lane_phase", folder)
    waves = read_waves(folder / "waves.txt")
    t0 = LEAD_IN + latency - UI / 2
    eye = measure.eye(waves["time"], waves["v(yp)"] - waves["v(yn)"], UI, t0, PHASE_FIRST, PHASE_CHECKED,
                      bits=stim.bits)
    return latency - UI / 2 + eye.phase * UI, eye


# ---------------------------------------------------------------------------
# lane run
# ---------------------------------------------------------------------------
def received_bits(waves, vdd, start):
    """din words captured on the rising edges of ck2g from START on, in din order, earliest bit first."""
    edges = measure.crossing_times(waves["time"], waves["v(ck2g)"], vdd / 2, rising=True)
    edges = edges[edges > start]
    words = measure.sample_outputs(waves["time"], [waves[name] for name in DIN], edges, vdd / 2)
    return words.reshape(-1)


def compare(received, sent):
    """Errors over the checked bits, after aligning the whole received stream with the bits sent."""
    lag, _, _ = measure.align(received, sent)
    index = np.arange(received.size) + lag
    checked = (index >= FLIGHT_BITS) & (index < FLIGHT_BITS + CHECKED_BITS)
    if np.sum(checked) < CHECKED_BITS:
        raise measure.MeasurementError(f"only {int(np.sum(checked))} of the {CHECKED_BITS} checked bits were received")
    return int(np.sum(received[checked] != sent[index[checked]])), int(np.sum(checked))


def main():
    started = clock.time()
    corner = spice.corner()
    folder = spice.run_folder()
    vdd = corner["vdd"]
    ladder.write_ladder(folder / "channel.sp")

    # bias and delay code
    values = settled_bias(folder)
    code, delay_ps = delay_code(folder)
    print(f"footer_ua = {values['foot0'] * 1e6:.3f}")
    print(f"delay_code = {code}")
    print(f"delay_at_code_ps = {delay_ps:.3f}")

    # pulse responses, tap fit and sampling phase
    settings = {"ctle": CTLE_CODE, "delay": code, "taps": [0, MAIN_CODE, 0, 0, 0], "edac": EDAC_CODE,
                "clock_delay": 0.0}
    window, main_pulse, taps, ck0 = pulse_responses(settings, folder, corner, [bias_start(values, "xrx.xbias")])
    fit = fit_tap_responses(window, main_pulse, taps, PROBE_CODE, UI)
    print("zero-forcing tap codes: " + " ".join(f"{c:+d}" for c in fit.codes))
    count = FLIGHT_BITS + CHECKED_BITS + TAIL_BITS
    stim = tx.stimulus(count, lead_in=LEAD_IN)
    codes = choose_codes(window, main_pulse, taps, fit, stim.bits)
    print("tap codes: " + " ".join(f"{c:+d}" for c in codes))
    for tap, code in enumerate(codes):
        print(f"tap{tap}_code = {code}")
    settings.update(taps=codes)

    # clock at the centre of a short PRBS eye on transistors
    centre, phase_eye = eye_phase(settings, folder, corner, [bias_start(values, "xrx.xbias")], FLIGHT + fit.sample_time)
    print(f"phase_run_eye_mv = {phase_eye.height * 1e3:.2f}")
    print(f"phase_run_eye_ui = {phase_eye.width:.3f}")
    latency = FLIGHT + fit.sample_time
    edge = ck0[ck0 > RESET_RELEASE][0]
    settings["clock_delay"] = (LEAD_IN + centre - edge) % UI
    print(f"clock_delay_ps = {settings['clock_delay'] * 1e12:.2f}")

    # the lane
    stop = LEAD_IN + latency + (FLIGHT_BITS + CHECKED_BITS) * UI + DEMUX_LATENCY
    probes = ["v(yp)", "v(yn)", "v(ck2g)", *DIN, *LINE.values(), "i(vdd)", *[f"i(vam_{name})" for name in SUPPLIES]]
    spice.run(deck(stim, settings, stop, f"FREDA lane, {corner['name']}", probes,
                   [bias_start(values, "xrx.xfront.xbias")], lane_top(), SUPPLIES),
              "lane", folder)
    waves = read_waves(folder / "waves.txt")

    # energy and block power over the checked bits
    time, diff = waves["time"], waves["v(yp)"] - waves["v(yn)"]
    t0 = LEAD_IN + latency - UI / 2
    first = t0 + FLIGHT_BITS * UI
    last = first + CHECKED_BITS * UI
    print(f"energy_pj_bit = {measure.energy_pj_per_bit(time, waves['i(vdd)'], vdd, tx.BIT_RATE, first, last):.4f}")
    inside = (time >= first) & (time <= last)
    for name in SUPPLIES:
        mean = np.trapezoid(waves[f"i(vam_{name})"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        print(f"power_{name}_mw = {mean * vdd * 1e3:.3f}")

    # eye at the slicer input
    try:
        eye = measure.eye(time, diff, UI, t0, FLIGHT_BITS, CHECKED_BITS, bits=stim.bits)
        offset = measure.first_bit_offset(time, diff, UI, t0, FLIGHT_BITS, eye.phase, bits=stim.bits)
    except measure.MeasurementError as failure:
        print(f"eye not measured: {failure}")
    else:
        print(f"eye_height_mv = {eye.height * 1e3:.2f}")
        print(f"eye_width_ui = {eye.width:.3f}")
        print(f"offset_first_bit_mv = {offset * 1e3:.3f}")
    # delay the data see on the line, cells 2 to 4
    line = {node: waves[probe] for node, probe in LINE.items()}
    cell1, cell4 = line["line1p"] - line["line1n"], line["line4p"] - line["line4n"]
    try:
        data_delay = measure.data_delay(time, cell1, cell4, first, last, 3, DATA_LAG)
    except measure.MeasurementError as failure:
        print(f"data delay not measured: {failure}")
    else:
        print(f"data_delay_ps = {data_delay * 1e12:.3f}")
    print(f"line_input_mvppd = {measure.swing_pp(time, line['line0p'] - line['line0n'], first, last) * 1e3:.1f}")
    print(f"line_swing_mvppd = {measure.swing_pp(time, cell1, first, last) * 1e3:.1f}")
    np.savez_compressed(folder / "lane_eye.npz", time=time, diff=diff, t0=t0, bits=stim.bits,
                        first_bit=FLIGHT_BITS, checked=CHECKED_BITS)

    # bits at the demultiplexer outputs against the bits sent
    print(f"bits_simulated = {count}")
    first_word = LEAD_IN + latency + FLIGHT_BITS * UI / 2 + DEMUX_LATENCY
    try:
        errors, compared = compare(received_bits(waves, vdd, first_word), stim.bits)
    except measure.MeasurementError as failure:
        print(f"bits not compared: {failure}")
    else:
        print(f"errors = {errors}")
        print(f"bits = {compared}")
    print(f"run_minutes = {(clock.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as failure:
        print(f"lane bench failed: {failure}")
        sys.exit(1)
