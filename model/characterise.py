# ---------------------------------------------------------------------------
# characterise.py : block runs at one corner for the model
# ---------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from channel import ladder, rlgc
from freda import spice, tx, views

from . import decks, offsets, saturation

UI            = 62.5e-12
TARGET_PS     = 62.5
LINE_CODES    = (0, 16, 32, 48, 63)
REP_CODES     = (0, 16, 32, 48, 63)
FREQ_4G       = 4e9
PROBE_CTLE    = 7
TAP_RUNS      = (("tap2_pos", {2: 15}), ("tap2_neg", {2: -15}))
DLEV_CODES    = (0, 16, 31)
SWING_CODES   = (0, 32, 63)           # codes of the transients at the data's and the stimulus's swing
PD_SEEDS      = tuple(range(1, 13))
PD_PERIOD     = 4 * UI                # ck4, the PD's own clock
PD_SPAN       = 12e-3
PD_CYCLES     = 20
# At tt 23 of the 24 switching points of the 12 seeds matched a 1 ps run and one moved by one ramp step
# (1.2 mV), in about 60 % of the CPU.
PD_STEP       = 2e-12
# At tt and the reference code the two-cell delay came within 0.04 ps of a 1 ps run and the PD's crossing
# slope within 0.1 %, in about 60 % of the CPU.
REP_STEP      = 2e-12
CTLE_BITS     = 64                    # PRBS7 bits of the CTLE run at the channel's swing
CTLE_LEAD_IN  = 0.1e-9
CTLE_SKIP     = 16                    # bits left out of the fit while the couplings settle


class CharacterisationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# AC runs
# ---------------------------------------------------------------------------
def run_ac(deck_text, name, folder):
    """Run an AC deck. Every code change repeats the operating point with gmin stepping on the delay
    cells (about ten seconds), so the decks keep their runs few."""
    log = spice.run(deck_text, name, folder)
    if "gmin stepping" in log.lower() and "completed" not in log.lower():
        raise CharacterisationError(f"{name}: operating point did not converge")
    return log


# KLU with the fast operating points of the line's sweeps. At ff, -10 C the chain's operating point at delay
# code 48 settled with a line section latched from ngspice's own sequence and in the working solution from this.
FAST_OP = ("option klu", *views.FAST_OP)


def fast_first(deck, name, folder, measured, points=(), vdd=None, scope=""):
    """Run the AC deck that DECK(options) writes with fast operating points, and again with ngspice's own
    sequence when an operating point of POINTS ((data name, delay code) of op_record's files, the code lines
    in SCOPE) or MEASURED() refuses what it wrote. Returns the log and what MEASURED returns."""
    for options in (FAST_OP, ()):
        log = run_ac(deck(options), name, folder)
        try:
            operating_points(folder, points, vdd, scope)
            return log, measured()
        except CharacterisationError as failure:
            if not options:
                raise
            print(f"{name}: {failure}; run again with ngspice's own operating-point sequence")


def operating_points(folder, points, vdd, scope):
    for data_name, code in points:
        try:
            views.code_operating_point(Path(folder) / data_name, code, vdd, scope)
        except spice.SimulationError as failure:
            raise CharacterisationError(f"{data_name}: {failure}") from None


def deck_points(names_and_codes):
    """POINTS of fast_first for a deck whose runs are NAMES_AND_CODES: its first operating point at the
    first run's code, then one a run."""
    first_name, first_code = names_and_codes[0]
    return [(f"{first_name}_first_op.txt", first_code), *((f"{name}_op.txt", code) for name, code in names_and_codes)]


def gain_step_check(name, codes, gains):
    try:
        return views.gain_step_check(codes, gains)
    except spice.SimulationError as failure:
        raise CharacterisationError(f"{name}: {failure}") from None


def same_gain_check(name, gains):
    """Runs at one delay code hold one line gain; a run whose operating point latched a section stands off."""
    gains = np.asarray(gains, dtype=float)
    off = np.abs(gains - np.median(gains))
    if not np.all(np.isfinite(gains)) or off.max() > views.GAIN_STEP_DB:
        raise CharacterisationError(f"{name}: line DC gain of run {int(np.argmax(off))} stands {off.max():.3f} dB "
                                    "off the others at the same delay code, operating point suspect")
    return gains


def read_ac(folder, name, count):
    data = spice.read_wrdata_ac(Path(folder) / f"{name}.txt", [str(index) for index in range(count)])
    return data["frequency"], np.array([data[str(index)] for index in range(count)])


# ---------------------------------------------------------------------------
# delay from AC
# ---------------------------------------------------------------------------
def phase_delay_ps(freq, response, at=FREQ_4G):
    """Phase delay in ps of RESPONSE at AT, the phase unwrapped from the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < 4 or not np.all(np.isfinite(response)):
        raise CharacterisationError("frequency and response must be finite and of equal length")
    phase = np.unwrap(np.angle(response))
    if abs(phase[0]) > np.pi / 2:
        raise CharacterisationError("phase at the lowest frequency is not near zero")
    index = int(np.argmin(np.abs(freq - at)))
    if abs(freq[index] - at) > 1e-6 * at:
        raise CharacterisationError(f"{at:g} Hz is not a point of the sweep")
    return float(-phase[index] / (2 * np.pi * at) * 1e12)


def cell_gain_check(name, response, cells):
    gain = 20 * np.log10(abs(response[0])) / cells
    if not -6 < gain < 6:
        raise CharacterisationError(f"{name}: DC gain of {gain:.1f} dB a cell, operating point suspect")
    return gain


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
CHAIN_VECTORS = ("pad", "current", "ctle", "out", "line0", "line1", "line2", "line3", "line4")


def read_chain(folder, name):
    freq, values = read_ac(folder, name, len(CHAIN_VECTORS))
    result = dict(zip(CHAIN_VECTORS, values))
    result["current"] = -result["current"]
    return freq, result


def line_sweep(header, netlist, vdd, folder):
    """Per code of LINE_CODES: one cell's 4 GHz phase delay (mean of cells 1 to 3) and each cell's response."""
    runs = [(f"line_c{code:02d}", PROBE_CTLE, {}, code) for code in LINE_CODES]

    def measured():
        delays, responses, gains = [], [], []
        freq = None
        for name, _, _, _ in runs:
            freq, nodes = read_chain(folder, name)
            through = nodes["line3"] / nodes["line0"]
            gains.append(cell_gain_check(name, through, 3))
            delays.append(phase_delay_ps(freq, through) / 3)
            responses.append([nodes[f"line{cell + 1}"] / nodes[f"line{cell}"] for cell in range(4)])
        return freq, np.array(delays), np.array(responses), gain_step_check("line", LINE_CODES, gains)

    _, result = fast_first(lambda options: decks.chain_deck(header, netlist, runs, vdd, options=options),
                           "line", folder, measured, deck_points([(run[0], run[3]) for run in runs]), vdd, "xffe.")
    return result


def chain_runs(header, netlist, vdd, code, folder):
    """Every node of the chain per CTLE code with the adaptive taps at 0, and the tap 2 probes."""
    runs = [(f"ctle{ctle}", ctle, {}, code) for ctle in range(8)]
    runs += [(name, PROBE_CTLE, taps, code) for name, taps in TAP_RUNS]

    def measured():
        results, gains = {}, []
        freq = None
        for name, _, _, _ in runs:
            freq, results[name] = read_chain(folder, name)
            gains.append(cell_gain_check(name, results[name]["line3"] / results[name]["line0"], 3))
        same_gain_check("chain", gains)
        return freq, results

    log, (freq, results) = fast_first(lambda options: decks.chain_deck(header, netlist, runs, vdd, options=options),
                                      "chain", folder, measured, deck_points([(run[0], run[3]) for run in runs]),
                                      vdd, "xffe.")
    current = spice.measures(log, ["i(vdd)"])["i(vdd)"]
    return freq, results, -current


def replica_sweep(header, netlist, vdd, folder):
    runs = [(f"rep_c{code:02d}", code) for code in REP_CODES]

    def measured():
        delays, gains = [], []
        for name, code in runs:
            freq, nodes = read_ac(folder, name, 3)
            through = nodes[2] / nodes[0]
            gains.append(cell_gain_check(name, through, 2))
            delays.append(phase_delay_ps(freq, through))
        return np.array(delays), gain_step_check("replica", REP_CODES, gains)

    _, result = fast_first(lambda options: decks.replica_deck(header, netlist, runs, vdd, options=options),
                           "replica", folder, measured, deck_points(runs), vdd, "xrep.")
    return result


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def pairs(values):
    values = np.asarray(values, dtype=complex)
    return [[float(f"{value.real:.6g}"), float(f"{value.imag:.6g}")] for value in values]


def interpolated(codes, delays):
    """Delay at every code from the swept codes."""
    return [round(float(value), 3) for value in np.interp(np.arange(64), codes, delays)]


def replica_transient(header, netlist, code, folder, stop=1.0e-9, settle=0.5e-9, name="replica_transient"):
    """Two-cell delay and the fundamental of the replica output at the stimulus's own swing, from one
    transient at CODE. Both come from the fundamental, which a DC offset left on the coupling
    capacitors at the start does not move."""
    data_name = f"{name}_wave.txt"
    spice.run(decks.replica_transient_deck(header, netlist, code, stop, step=REP_STEP, data_name=data_name), name,
              folder)
    wave = spice.read_wrdata(Path(folder) / data_name, ["line0", "line1", "line2"])
    period = 2 * 2 * UI
    count = int((wave["x"][-1] - settle) / period + 1e-9)
    if count < 2:
        raise CharacterisationError("replica transient holds fewer than two periods after settling")
    grid = settle + np.arange(count * 200) * period / 200
    phasors = []
    for name in ("line0", "line2"):
        sampled = np.interp(grid, wave["x"], wave[name])
        phasors.append(2 * np.mean(sampled * np.exp(-2j * np.pi * grid / period)))
    lag = np.mod(np.angle(phasors[0]) - np.angle(phasors[1]), 2 * np.pi) / (2 * np.pi) * period
    return {"two_cell_ps": float(lag * 1e12),
            "stimulus_mv": float(abs(phasors[0]) * 1e3),
            "output_mv": float(abs(phasors[1]) * 1e3),
            "slope_mv_per_ps": float(2 * np.pi / period * abs(phasors[1]) * 1e-9)}


# ---------------------------------------------------------------------------
# compression at the swing
# ---------------------------------------------------------------------------
def ctle_transient(header, netlist, folder, code, trip, ctle=PROBE_CTLE, bits=CTLE_BITS, name="ctle_swing"):
    """The bench source's PRBS7 through the channel into the CTLE and the line's first two cells at delay
    code CODE. Returns the time, the pad voltage and the line input voltage (both differential) and the
    start of the fitted window."""
    folder = Path(folder)
    channel = ladder.write_ladder(folder / f"{name}_channel.sp")
    stimulus = tx.stimulus(bits, lead_in=CTLE_LEAD_IN)
    stop = CTLE_LEAD_IN + rlgc.flight_time() + (bits + 2) * UI
    data_name = f"{name}_wave.txt"
    log = spice.run(decks.ctle_transient_deck(header, netlist, ctle, stimulus, stop, channel.resolve(), code, trip,
                                              data_name=data_name), name, folder)
    views.check_convergence(log)
    wave = spice.read_wrdata(folder / data_name, ["pad", "ctle", "line0", "line1"])
    start = CTLE_LEAD_IN + rlgc.flight_time() + CTLE_SKIP * UI
    cell_follows(wave["x"], wave["line0"], wave["line1"], start)
    return wave["x"], wave["pad"], wave["line0"], start


def cell_follows(time, before, after, start):
    """Refuses a run whose cell output AFTER, from START on, swings less than a tenth of its input BEFORE or
    sits off centre by more than a quarter of its own swing, as a cell with a section latched would."""
    time, before, after = (np.asarray(values, dtype=float) for values in (time, before, after))
    if time.ndim != 1 or not (time.size == before.size == after.size) or not np.all(np.isfinite(before + after)):
        raise CharacterisationError("cell trace is empty, of unequal columns or not finite")
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise CharacterisationError("cell trace ends before the fitted window")
    swing = float(np.ptp(after[window]))
    if swing < 0.1 * float(np.ptp(before[window])) or abs(float(np.mean(after[window]))) > 0.25 * swing:
        raise CharacterisationError(f"cell 1 swings {swing * 1e3:.1f} mV about {np.mean(after[window]) * 1e3:.1f} mV, "
                                    "operating point suspect")


def cell_levels(folder, freq, responses):
    """Saturation level and lag of cells 1 to 3 in the line data runs at SWING_CODES, each against its
    small-signal response at the same code from the line sweep."""
    columns = [f"{node}{side}" for node in views.LINE_NODES for side in "pn"] + ["supply", "vfoot"]
    start = views.PRBS_START + views.PRBS_SKIP * UI
    levels, lags = [], []
    for code in SWING_CODES:
        data = spice.read_wrdata(Path(folder) / f"prbs{code:02d}.txt", columns)
        cells = responses[LINE_CODES.index(code)]
        for cell in range(3):
            before, after = views.LINE_NODES[cell], views.LINE_NODES[cell + 1]
            level, lag = saturation.fit_level(data["x"], data[f"{before}p"] - data[f"{before}n"],
                                              data[f"{after}p"] - data[f"{after}n"], freq, cells[cell], start)
            levels.append(level)
            lags.append(lag)
    return np.array(levels), np.array(lags)


def cell_saturation(fits):
    """Level of each of the four cells from the fits of cells 1 to 3 at each swing code (code by code).
    Cell 1 keeps its own, because its input carries the source's edges as the CTLE's output does in the FFE,
    and cells 2 to 4 take the median of cells 2 and 3."""
    fits = np.asarray(fits, dtype=float)
    if fits.size != 3 * len(SWING_CODES) or not np.all(np.isfinite(fits)) or np.any(fits <= 0):
        raise CharacterisationError("one positive level a cell (1 to 3) and swing code is needed")
    fits = fits.reshape(len(SWING_CODES), 3)
    later = float(np.median(fits[:, 1:]))
    return [float(np.median(fits[:, 0])), later, later, later]


def build_table(corner, header, netlist, folder, generated_by, seeds=PD_SEEDS, threads=3, start=None):
    """Run the blocks at CORNER and return the model's table for it. START is the bias view's operating
    point (views.bias_operating_point), run here when not given."""
    vdd = corner["vdd"]
    if start is None:
        start = views.bias_operating_point(header, netlist, folder)
    with ThreadPoolExecutor(spice.pool_size(threads)) as pool:
        line = pool.submit(line_sweep, header, netlist, vdd, folder)
        replica = pool.submit(replica_sweep, header, netlist, vdd, folder)
        stimulus = [pool.submit(replica_transient, header, netlist, code, folder, name=f"replica_c{code:02d}")
                    for code in SWING_CODES]
        data = [pool.submit(views.data_prbs_run, header, netlist, folder, code, start) for code in SWING_CODES]
        thresholds = pool.submit(offsets.error_thresholds, header, netlist, DLEV_CODES, 2 * UI, folder)
        pd = pool.submit(offsets.comparator_offsets, header, netlist, "pd", list(seeds), PD_PERIOD, folder,
                         PD_SPAN, PD_CYCLES, step=PD_STEP)
        freq, line_delays, line_responses, line_gains = line.result()
        reference = int(np.argmin(np.abs(np.interp(np.arange(64), LINE_CODES, line_delays) - TARGET_PS)))
        chain = pool.submit(chain_runs, header, netlist, vdd, reference, folder)
        large = pool.submit(replica_transient, header, netlist, reference, folder)
        ctle_swing = pool.submit(ctle_transient, header, netlist, folder, reference, start["trip"])
        rep_delays, rep_gains = replica.result()
        chain_freq, results, current = chain.result()
        levels, (pd_offsets, pd_hysteresis), swing = thresholds.result(), pd.result(), large.result()
        stimulus_delays = np.array([run.result()["two_cell_ps"] for run in stimulus])
        data = [run.result() for run in data]
        swing_time, swing_pad, swing_line, swing_start = ctle_swing.result()

    probe = results[f"ctle{PROBE_CTLE}"]
    gain = probe["out"] / probe["line1"]
    low = chain_freq <= 1e9
    signs = {}
    for name, taps in TAP_RUNS:
        code = taps[2]
        delta = (results[name]["out"] - probe["out"]) / (gain * probe["line2"] * code / decks.TAP_FULL)
        signs[name] = float(np.mean(delta[low].real))
    pd_sigma = float(np.std(pd_offsets, ddof=1) * 1e3)
    ctle_level, ctle_lag = saturation.fit_level(swing_time, swing_pad, swing_line, chain_freq,
                                                probe["line0"] / probe["pad"], swing_start)
    cell_fits, cell_lags = cell_levels(folder, freq, line_responses)
    table = {
        "generated_by": generated_by,
        "corner": corner,
        "source": ("schematic: small-signal AC of rx_term, ctle, ffe.sp (dcell, tap, tia) with slicer and edac "
                   "loads, and of replica.sp (rep_in, dcell, tap, pd), the cells biased by the bias cell with "
                   "its switched capacitor as 1/(f C); transients of the replica, the error slicer with the "
                   "edac, and the pd over fixed seeds"),
        "delay_kind": ("phase delay at 4 GHz in small signal, plus the excess at the swing interpolated from "
                       "transients at the swing codes: PRBS7 at the line's data swing for the main line (cells 2 "
                       "to 4, cross-correlation), the replica's own stimulus for the replica"),
        "ui_s": UI,
        "reference_code": reference,
        "line_codes": list(LINE_CODES),
        "line_delay_ps_swept": [round(float(value), 3) for value in line_delays],
        "line_cell_gain_db": [round(float(value), 3) for value in line_gains],
        "replica_codes": list(REP_CODES),
        "replica_delay_ps_swept": [round(float(value), 3) for value in rep_delays],
        "replica_cell_gain_db": [round(float(value), 3) for value in rep_gains],
        "replica_large_signal": {"code": reference,
                                 "small_signal_ps": round(float(np.interp(reference, REP_CODES, rep_delays)), 3),
                                 **{key: round(value, 3) for key, value in swing.items()}},
        "dlev_codes": list(DLEV_CODES),
        "dlev_threshold_mv": [round(float(value) * 1e3, 3) for value in levels],
        "pd_offset_samples": len(seeds),
        "pd_offset_sigma_mv": round(pd_sigma, 4),
        "pd_offset_sigma_ps": round(pd_sigma / swing["slope_mv_per_ps"], 4),
        "pd_hysteresis_mv": round(float(np.mean(pd_hysteresis)) * 1e3, 3),
        "pd_noise_ps": 0.0,
        "freq_hz": [float(value) for value in chain_freq],
        "pad_impedance": pairs(probe["pad"] / probe["current"]),
        "line_over_pad": {str(ctle): [pairs(results[f"ctle{ctle}"][f"line{cell}"] / results[f"ctle{ctle}"]["pad"])
                                      for cell in range(5)] for ctle in range(8)},
        "tap_gain": pairs(gain),
        "tap_full_scale": decks.TAP_FULL,
        "tap_sign_scale": {"positive": round(signs["tap2_pos"], 5), "negative": round(signs["tap2_neg"], 5)},
        "chain_supply_ma": round(float(current) * 1e3, 4),
        "saturation_kind": (f"level * tanh(v / level) after the linear response, fitted by least squares: the "
                            f"CTLE's at the line input from a transient of {CTLE_BITS} PRBS7 bits of the bench "
                            f"source through the channel at CTLE code {PROBE_CTLE} into cells 1 and 2 at the "
                            f"reference code with taps 0 to 2 on the TIA, cell 1's as the median of its "
                            f"fits in the line data runs, cells 2 to 4's as the median of the fits of cells 2 and "
                            f"3; cell_fits_mv by code of SWING_CODES, then cell"),
        "saturation": {"ctle_mv": round(ctle_level * 1e3, 2),
                       "ctle_lag_ps": round(ctle_lag * 1e12, 2),
                       "cell_mv": [round(value * 1e3, 2) for value in cell_saturation(cell_fits)],
                       "cell_fits_mv": [round(float(value) * 1e3, 2) for value in cell_fits],
                       "cell_lags_ps": [round(float(value) * 1e12, 2) for value in cell_lags]},
    }

    # delays at the swing: the replica at its own stimulus, the main line on PRBS7 at the line's data swing
    main_small = np.interp(np.arange(64), LINE_CODES, line_delays)
    replica_small = np.interp(np.arange(64), REP_CODES, rep_delays)
    main_excess = np.array([delay for delay, _ in data]) - main_small[list(SWING_CODES)]
    replica_excess = stimulus_delays - replica_small[list(SWING_CODES)]
    table |= {"swing_codes": list(SWING_CODES),
              "data_swing_mvppd": [round(swing * 1e3, 1) for _, swing in data],
              "main_excess_ps": [round(float(value), 3) for value in main_excess],
              "main_delay_small_ps": interpolated(LINE_CODES, line_delays),
              "main_delay_ps": [round(float(value), 3) for value in
                                main_small + np.interp(np.arange(64), SWING_CODES, main_excess)],
              "replica_excess_ps": [round(float(value), 3) for value in replica_excess],
              "replica_delay_small_ps": interpolated(REP_CODES, rep_delays),
              "replica_delay_ps": [round(float(value), 3) for value in
                                   replica_small + np.interp(np.arange(64), SWING_CODES, replica_excess)]}
    return table
