# ---------------------------------------------------------------------------
# lane.py : model and lane bench, block runs to PRBS7 on transistors
# ---------------------------------------------------------------------------
import datetime
import json
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from channel import ladder, rlgc                 # noqa: E402
from freda import cpu, measure, spice, tx, views  # noqa: E402
from model import characterise, decks, evaluate, eye, link, offsets, plant, tables  # noqa: E402

# ---------------------------------------------------------------------------
# run settings
# ---------------------------------------------------------------------------
UI             = tx.UI
FLIGHT         = rlgc.flight_time()
LEAD_IN        = 0.25e-9     # s at 0 V differential before the first bit
FLIGHT_BITS    = 40          # fill and word alignment ahead of the checked bits
CHECKED_BITS   = 127
TAIL_BITS      = 16          # bits still in the slice when the run stops
DEMUX_LATENCY  = 1.5e-9      # s from a cursor to its word at the demultiplexer outputs
STEP           = 2e-12     # s, largest time step: within 3 mV of a 1 ps run over a 387 mV swing at tt, 1.6x faster
CLOCK_EDGE     = 15e-12      # bench clock 20..80 % edge
CLOCK_OHMS     = 50.0
RESET_RELEASE  = 0.30e-9
PROBE_TAPS     = (0, 2, 3, 4)

# short PRBS run on the data path that places the clock at the eye centre, its bits aligned within
# PHASE_SEARCH_UI of the model's eye centre
PHASE_BITS     = 72
PHASE_FIRST    = 24
PHASE_CHECKED  = 40
PHASE_SEARCH_UI = 2

# bias loop start: the switched-capacitor loop settles from the view's operating point, clocked from the start
BIAS_SETTLE    = 100e-9      # s
BIAS_WINDOW    = 25e-9       # s at the end of the run, averaged

# kickback run: a step to the transmitter's steady '1', and the bench clock held until the step has settled
KICK_STEP      = 0.1e-9      # s, start of the step at the transmitter
KICK_SETTLE    = 0.6e-9      # s after the step's arrival before the clock starts
KICK_SKIPPED   = 4           # sampling instants of the first two cycles, left out
KICK_INSTANTS  = 12
KICK_PROBES    = ["v(yp)", "v(yn)", "v(ck0)", "v(ck180)"]

# model runs
BRINGUP        = ROOT / "tb" / "bringup.py"
SLICER_SEEDS   = tuple(range(1, 13))
TAP_SEEDS      = tuple(range(1, 13))

# slice supplies, each behind its own ammeter (the TIA is fed with the FFE)
SUPPLIES       = ["ctle", "ffe", "slicers", "clkbuf", "div", "demux", "replica", "bias"]
FRONT_SUPPLIES = ["ctle", "ffe", "slicers", "clkbuf", "div", "bias"]
DIN            = [f"v(din{i})" for i in range(8)]
LINE           = {node: f"v(xrx.xfront.xffe.{node})" for node in
                  ("line0p", "line0n", "line1p", "line1n", "line4p", "line4n")}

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


def clock_source(delay, stop, vdd):
    """Ideal 8 GHz differential clock behind 50 ohm per side, rail to rail, up to STOP."""
    period = 2 * UI
    ramp = CLOCK_EDGE / 0.6
    high = period / 2 - ramp
    time, level = tx.clock_corners(delay, period, ramp, high, stop)
    return [
        tx.corner_source("bckp", "ckp_src", "0", time, level * vdd),
        tx.corner_source("bckn", "ckn_src", "0", time, (1 - level) * vdd),
        f"Rckp ckp_src ckp {CLOCK_OHMS:g}",
        f"Rckn ckn_src ckn {CLOCK_OHMS:g}",
    ]


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def deck(stimulus, settings, stop, title, probes, initial, top, supplies, waves="waves.txt",
         reset_release=RESET_RELEASE):
    """Transmitter, channel and pads, bench clock, reference current, reset released at RESET_RELEASE (s)
    and codes around TOP."""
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
        *tx.channel_lines(stimulus),
        "",
        "* bench clock, reference current, reset and codes",
        *clock_source(settings["clock_delay"], stop, spice.corner()["vdd"]),
        "Iref vbench iref {20u/rscale}",
        f"Vrstb rstb 0 PWL(0 0 {reset_release:.4e} 0 {reset_release + 10e-12:.4e} {{vdd}})",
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
        "rusage all",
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


def run_cost(folder, name, span):
    """CPU seconds of the transient run NAME: its operating point and set-up, and its time steps a UI over
    SPAN (s), the run's CPU shared out as its analysis times are."""
    try:
        log = (folder / f"{name}.log").read_text()
    except OSError as missing:
        raise spice.SimulationError(f"{name}: no log to cost ({missing.strerror})") from None
    before, steps = spice.analysis_split(log)
    seconds = spice.run_cpu(name, folder)
    return seconds * before, seconds * steps / (span / UI)


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not names or data.shape[1] != len(names) or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: {data.shape} values for {len(names)} vectors")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# model and logic at the corner
# ---------------------------------------------------------------------------
def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def cpu_minutes():
    return cpu.process_seconds() / 60


def bringup(table_path, folder):
    """One bring-up of the logic on the model: its codes and bring-up time."""
    out = folder / "bringup.json"
    done = subprocess.run([sys.executable, str(BRINGUP), "--table", str(table_path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "bringup.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise spice.SimulationError(f"tb/bringup.py exited with {done.returncode} (log {folder / 'bringup.log'})")
    return json.loads(out.read_text())


def fitted_table(corner, header, netlist, folder, start=None):
    """Block runs and the model's table fitted to them, the line runs started from START (the bias view's
    operating point) when given."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    generated_by = (f"benches/lane.py model through make lane-tables or make model-tables (signoff sim "
                    f"signoff/freda.toml model --corner {corner['name']}), block runs of model/characterise.py on the schematic at revision "
                    f"{revision()}, {stamp}")
    table = characterise.build_table(corner, header, netlist, folder, generated_by, start=start)
    table["ctle_code"] = evaluate.model_codes(plant.Slice.from_table(table)).ctle
    return table


def trained_model(corner, header, netlist, folder, start=None, table=None):
    """The model's table (TABLE, or fitted here with the line runs started from START) and the logic's
    bring-up on it. Returns the table, the slice and the codes."""
    if table is None:
        table = fitted_table(corner, header, netlist, folder, start)
    slice_ = plant.Slice.from_table(table)
    own = evaluate.model_codes(slice_)
    path = folder / f"model_{corner['name']}.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    reference = table["reference_code"]
    print(f"table: {path}")
    print(f"reference_code = {reference}")
    print(f"main_delay_ref_ps = {table['main_delay_small_ps'][reference]:.3f}")
    print(f"replica_two_cell_ref_ps = {table['replica_delay_small_ps'][reference]:.3f}")
    print(f"replica_large_signal_ps = {table['replica_large_signal']['two_cell_ps']:.3f}")
    for code, main, replica in zip(table["swing_codes"], table["main_excess_ps"], table["replica_excess_ps"]):
        print(f"main_excess_{code}_ps = {main:.3f}")
        print(f"replica_excess_{code}_ps = {replica / 2:.3f}")
    print(f"pd_offset_sigma_mv = {table['pd_offset_sigma_mv']:.3f}")
    print(f"pd_offset_sigma_ps = {table['pd_offset_sigma_ps']:.3f}")
    print(f"pd_offset_samples = {table['pd_offset_samples']}")
    print(f"pd_hysteresis_mv = {table['pd_hysteresis_mv']:.2f}")

    result = bringup(path, folder)
    print(f"bringup_us = {result['bringup_us']:.3f}")
    print(f"bring-up state: {result['state']}")
    if result["state"] != "READY":
        raise spice.SimulationError(f"the logic ended its bring-up in {result['state']}, not READY")
    codes = evaluate.Codes(own.ctle, result["dcode_main"], result["dcode_rep"], tuple(result["taps"]),
                           result["dlev"], "logic bring-up")
    print(f"codes from the {codes.source}")
    print(f"ctle_code = {codes.ctle}")
    print(f"dcode_main = {codes.dcode_main}")
    print(f"dcode_rep = {codes.dcode_rep}")
    for tap, code in enumerate(codes.taps):
        print(f"tap{tap}_code = {code}")
    print(f"dlev_code = {codes.dlev}")
    print(f"main_delay_at_code_ps = {slice_.main_delay[codes.dcode_main]:.3f}")
    print(f"replica_delay_at_code_ps = {slice_.replica_delay[codes.dcode_rep] / 2:.3f}")
    return table, slice_, codes


def committed_model(corner):
    """The committed table at a corner that the model bench runs, where the row model_table_current holds
    it to the model bench's own block runs, so the lane does not fit it again. None at the doubled wire
    loads, which the model bench does not run, so the lane fits its own there."""
    if corner["dlwire"] != 1:
        print("model table: fitted in this run (no model bench point at these wire loads)")
        return None
    table = tables.read(corner)
    print(f"model table: {tables.path(corner['name']).relative_to(ROOT)}, held to the model bench's own fit "
          f"by model_table_current")
    return table


def committed_table_check(corner, table):
    """Entries of this run's table that differ from the committed one."""
    changed = tables.changed_entries(table, tables.read(corner))
    for name in changed[:10]:
        print(f"table entry changed: {name}")
    print(f"table_changed_entries = {len(changed)}")


def model_margins(corner, header, netlist, folder, slice_, codes):
    """Noise, offsets, wander, the statistical eye and the tap timing at the logic's codes."""
    with ThreadPoolExecutor(spice.pool_size(2)) as pool:
        noise = pool.submit(spice.run, decks.noise_deck(header, netlist, codes.ctle,
                                                        dict(zip((0, 2, 3, 4), np.array(codes.taps)[[0, 2, 3, 4]])),
                                                        codes.dcode_main, corner["vdd"]), "noise", folder)
        slicer = pool.submit(offsets.slicer_offsets, header, netlist, list(SLICER_SEEDS), folder)
        taps = pool.submit(offsets.tap_offsets, header, netlist, codes.taps, list(TAP_SEEDS), folder)
        noise_v = spice.measures(noise.result(), ["onoise_total"])["onoise_total"]
        slicer_offsets = slicer.result()
        tap_offsets = taps.result()
    slicer_sigma = float(np.std(slicer_offsets, ddof=1))
    tap_sigma = float(np.std(tap_offsets, ddof=1))
    offset = 3 * float(np.hypot(slicer_sigma, tap_sigma))
    wander_v, _ = evaluate.wander(slice_, codes)
    print(f"noise_mv = {noise_v * 1e3:.3f}")
    print(f"jitter_mui = {evaluate.JITTER_UI * 1e3:.1f}")
    print(f"slicer_offset_sigma_mv = {slicer_sigma * 1e3:.3f}")
    print(f"slicer_offset_samples = {len(SLICER_SEEDS)}")
    print(f"tap_offset_sigma_mv = {tap_sigma * 1e3:.3f}")
    print(f"tap_offset_samples = {len(TAP_SEEDS)}")
    print(f"offset_3sigma_mv = {offset * 1e3:.3f}")
    print(f"wander_mv = {wander_v * 1e3:.3f}")

    time_axis, pulse = slice_.pulse(codes.ctle, codes.dcode_main, codes.taps)
    statistical = eye.stat_eye(time_axis, pulse, noise_v, offset, wander_v, evaluate.JITTER_UI)
    timing, _ = evaluate.tap_timing(*slice_.shifted_pulses(codes.ctle, codes.dcode_main))
    print(f"stat_height_mv = {statistical.height_mv:.2f}")
    print(f"margin_mv = {statistical.margin_mv:.2f}")
    print(f"margin_ui = {statistical.margin_ui:.3f}")
    print(f"tap_timing_ui = {timing:.4f}")
    print(f"cursor_mv = {float(np.max(pulse)) * 1e3:.2f}")
    print(f"dac_full_scale_mv = {slice_.dlev_levels[-1] * 1e3 - slice_.dlev_levels[0] * 1e3:.2f}")


def model_eye(slice_, codes):
    """The model's PRBS7 eye at the codes (the lane's definition) and its centre, as time after a bit's
    start at the transmitter."""
    time_axis, pulse = slice_.pulse(codes.ctle, codes.dcode_main, codes.taps)
    found = eye.deterministic_eye(time_axis, pulse, measure.prbs7(127))
    peak = float(time_axis[int(np.argmax(pulse))])
    return found, peak - UI / 2 + found.phase * UI


# ---------------------------------------------------------------------------
# clock placement
# ---------------------------------------------------------------------------
def settled_bias(folder):
    """Outputs and loop voltages of a bias-only transient from zero current at this corner."""
    header, netlist = spice.header_and_netlist()
    return views.run_bias(header, netlist, folder)[1]


def bias_from_view(view, folder):
    """Loop voltages, gate line and footer current of the switched-capacitor loop settled from the view's
    operating point VIEW (views.bias_operating_point), which the model's line runs start from as well."""
    header, netlist = spice.header_and_netlist()
    deck = views.bias_deck(header, netlist, stop=BIAS_SETTLE, start=view, clock_start=1e-12, window=BIAS_WINDOW)
    log = spice.run(deck, "bias_settle", folder)
    return spice.measures(log, ["foot0", "node_vfoot", *(f"node_{node}" for node in views.LOOP_NODES)])


def bias_start(values, instance):
    """.ic line that starts the bias loop of INSTANCE at its settled voltages."""
    return views.settled_ic(values, instance)


def phase_stop(centre):
    """End of the phase run: one UI past the last phase that the widest alignment's eye width reads."""
    return LEAD_IN + centre + (PHASE_SEARCH_UI + PHASE_FIRST + PHASE_CHECKED + 2) * UI


def eye_phase(settings, folder, corner, initial, centre):
    """Eye of a short PRBS7 run on the data path at the codes, searched over bit alignments within
    PHASE_SEARCH_UI of the model's eye centre CENTRE (time after a bit's start at the transmitter). Returns
    the transistor eye's centre on the same time axis, the eye, and the ck0 rising edges."""
    stim = tx.stimulus(PHASE_BITS, lead_in=LEAD_IN)
    stop = phase_stop(centre)
    text = deck(stim, settings, stop, f"FREDA lane eye phase, {corner['name']}", ["v(yp)", "v(yn)", "v(ck0)"],
                initial, front_top(), FRONT_SUPPLIES)
    spice.run(text, "lane_phase", folder)
    waves = read_waves(folder / "waves.txt")
    time, diff = waves["time"], waves["v(yp)"] - waves["v(yn)"]
    found_centre, found = best_alignment(time, diff, stim.bits, centre)
    ck0 = measure.crossing_times(time, waves["v(ck0)"], corner["vdd"] / 2, rising=True)
    return found_centre, found, ck0


def best_alignment(time, diff, bits, centre, first=PHASE_FIRST, checked=PHASE_CHECKED):
    """Eye of DIFF over the checked BITS at the bit alignment, in quarter-UI steps within PHASE_SEARCH_UI of
    CENTRE (time after a bit's start at the transmitter), with the highest eye. Returns that eye's centre on
    the same time axis and the eye."""
    if not np.all(np.isfinite(diff)):
        raise measure.MeasurementError("the phase run's waveform holds values that are not finite")
    best = None
    for shift in np.arange(-PHASE_SEARCH_UI * 4, PHASE_SEARCH_UI * 4 + 1) * UI / 4:
        t0 = LEAD_IN + centre + shift - UI / 2
        try:
            found = measure.eye(time, diff, UI, t0, first, checked, bits=bits)
        except measure.MeasurementError:
            continue
        if best is None or found.height > best[1].height:
            best = (centre + shift - UI / 2 + found.phase * UI, found)
    if best is None:
        raise measure.MeasurementError("no alignment of the phase run's bits gave an eye")
    return best


# ---------------------------------------------------------------------------
# slicer kickback
# ---------------------------------------------------------------------------
def kickback_run(settings, folder, corner, initial):
    """Slicer kickback at the TIA output on the front path at the codes, with the pads held at a steady '1'.

    The front path is AC coupled, so a level held from the start would reach the TIA as 0 V. The transmitter
    steps to its steady '1' instead, and the bench clock starts once the step has settled. The reference is a
    twin run whose clock never starts, because the TIA output still settles by tenths of a mV a ns behind the
    channel's tail, as much as the disturbance that the other phase samples."""
    period = 2 * UI
    ramp = tx.EDGE_2080 / 0.6
    start = settings["clock_delay"] + np.ceil((KICK_STEP + FLIGHT + KICK_SETTLE) / period) * period
    stop = start + (KICK_SKIPPED + KICK_INSTANTS + 2) * UI
    level = sum(tx.deemphasis_taps()) * tx.SWING_VPPD
    step = tx.Stimulus(np.ones(1, dtype=np.int8), np.zeros(1), np.array([0.0, KICK_STEP, KICK_STEP + ramp, stop]),
                       np.array([0.0, 0.0, level, level]), 0.0)

    waves = {}
    for name, delay in (("kickback", start), ("kickback_held", 2 * stop)):
        text = deck(step, dict(settings, clock_delay=delay), stop, f"FREDA lane slicer {name}, {corner['name']}",
                    KICK_PROBES, initial, front_top(), FRONT_SUPPLIES, waves=f"{name}.txt")
        spice.run(text, f"lane_{name}", folder)
        waves[name] = read_waves(folder / f"{name}.txt")

    clocked, twin = waves["kickback"], waves["kickback_held"]
    return measure.kickback(clocked["time"], clocked["v(yp)"] - clocked["v(yn)"],
                            twin["time"], twin["v(yp)"] - twin["v(yn)"], [clocked["v(ck0)"], clocked["v(ck180)"]],
                            corner["vdd"] / 2, start, KICK_SKIPPED, KICK_INSTANTS)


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


def main(mode):
    started = clock.time()
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    vdd = corner["vdd"]

    if mode == "model":
        table, slice_, codes = trained_model(corner, header, netlist, folder)
        committed_table_check(corner, table)
        found, _ = model_eye(slice_, codes)
        print(f"eye_height_mv = {found.height * 1e3:.2f}")
        print(f"eye_width_ui = {found.width:.3f}")
        model_margins(corner, header, netlist, folder, slice_, codes)
        print(f"run_minutes = {(clock.time() - started) / 60:.2f}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 0

    # the model, the logic's codes and the bias start, side by side, both from the bias view
    ladder.write_ladder(folder / "channel.sp")
    view = views.bias_operating_point(header, netlist, folder)
    committed = committed_model(corner)
    with ThreadPoolExecutor(spice.pool_size(2)) as pool:
        trained = pool.submit(trained_model, corner, header, netlist, folder, view, committed)
        bias = pool.submit(bias_from_view, view, folder)
        _, slice_, codes = trained.result()
        values = bias.result()
    print(f"footer_ua = {values['foot0'] * 1e6:.3f}")
    model_found, model_centre = model_eye(slice_, codes)
    print(f"model_eye_height_mv = {model_found.height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_found.width:.3f}")
    settings = {"ctle": codes.ctle, "delay": codes.dcode_main, "taps": list(codes.taps), "edac": codes.dlev,
                "clock_delay": 0.0}

    # clock at the centre of a short PRBS eye on transistors
    centre, phase_eye, ck0 = eye_phase(settings, folder, corner, [bias_start(values, "xrx.xbias")], model_centre)
    print(f"phase_run_eye_mv = {phase_eye.height * 1e3:.2f}")
    print(f"phase_run_eye_ui = {phase_eye.width:.3f}")
    print(f"eye_centre_distance_ps = {(centre - model_centre) * 1e12:.2f}")
    edge = ck0[ck0 > RESET_RELEASE][0]
    settings["clock_delay"] = (LEAD_IN + centre - edge) % UI
    print(f"clock_delay_ps = {settings['clock_delay'] * 1e12:.2f}")
    front_op, front_ui = run_cost(folder, "lane_phase", phase_stop(model_centre))
    print(f"front_op_cpu_s = {front_op:.1f}")
    print(f"front_cpu_s_per_ui = {front_ui:.3f}")
    latency = centre

    # the lane, with the kickback runs beside it
    count = FLIGHT_BITS + CHECKED_BITS + TAIL_BITS
    stim = tx.stimulus(count, lead_in=LEAD_IN)
    stop = LEAD_IN + latency + (FLIGHT_BITS + CHECKED_BITS) * UI + DEMUX_LATENCY
    probes = ["v(yp)", "v(yn)", "v(ck2g)", *DIN, *LINE.values(), "i(vdd)", *[f"i(vam_{name})" for name in SUPPLIES]]
    with ThreadPoolExecutor(spice.pool_size(2)) as pool:
        lane = pool.submit(spice.run, deck(stim, settings, stop, f"FREDA lane, {corner['name']}", probes,
                                           [bias_start(values, "xrx.xfront.xbias")], lane_top(), SUPPLIES),
                           "lane", folder)
        kick = pool.submit(kickback_run, dict(settings), folder, corner, [bias_start(values, "xrx.xbias")])
        lane.result()
    waves = read_waves(folder / "waves.txt")
    lane_op, lane_ui = run_cost(folder, "lane", stop)
    print(f"lane_op_cpu_s = {lane_op:.1f}")
    print(f"lane_cpu_s_per_ui = {lane_ui:.3f}")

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
        if eye.height > 0:
            print(f"model_error_pct = {abs(model_found.height - eye.height) / eye.height * 100:.1f}")
        else:
            print("model_error_pct not given: the transistor eye is closed")
    # delay the data see on the line, cells 2 to 4
    line = {node: waves[probe] for node, probe in LINE.items()}
    cell1, cell4 = line["line1p"] - line["line1n"], line["line4p"] - line["line4n"]
    try:
        data_delay = measure.data_delay(time, cell1, cell4, first, last, 3, views.DATA_LAG)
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

    # slicer kickback at the TIA output
    try:
        kickback = kick.result()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"kickback not measured: {failure}")
    else:
        print(f"kickback_mv = {kickback.sampled * 1e3:.3f}")
        print(f"kickback_peak_mv = {kickback.peak * 1e3:.3f}")
        print(f"kickback_cycles = {kickback.instants}")
    print(f"run_minutes = {(clock.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: lane.py model|lane")
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (spice.SimulationError, measure.MeasurementError, characterise.CharacterisationError,
            offsets.OffsetError, link.LinkError, eye.EyeError, plant.PlantError, tables.TableError,
            ValueError) as failure:
        print(f"{sys.argv[1]} bench failed: {failure}")
        sys.exit(1)
