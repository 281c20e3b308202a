# ---------------------------------------------------------------------------
# delay.py : tap delay of the dcell over its 6-bit code
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice, views
from freda.views import phase_delay  # noqa: F401

CODES        = range(64)
TARGET_PS    = 62.5
NEAR_PS      = 3.0
RANGE_PS     = (50.0, 75.0)
SWING_CODES  = (0, 32, 63)
# Largest step of the data-swing runs, and the line's AC points an octave. At tt, 25 C, code 63, the data
# delay came 0.07 ps above that at the line's own 2 ps step (0.04 ps at 4 ps, 0.11 ps at 6 ps), in 44 % of
# the time steps. The run keeps its 1 ns window from 0.5 ns on, because the delay at code 63 still falls by
# 0.25 ps over it. At 8 points an octave the phase moves at most 1.27 rad between points (ss, -10 C,
# doubled wire loads, code 63), and 2, 4 and 8 GHz stay points of the sweep.
SWING_STEP   = 5e-12
OCTAVE_POINTS = 8


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def code_steps(delays, target=TARGET_PS, near=NEAR_PS):
    """Largest and smallest step between adjacent codes, and the largest step whose ends both lie
    within NEAR of TARGET (nan when no pair of codes lies there)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a finite 1-D array of at least two codes")
    steps = np.diff(delays)
    inside = (np.abs(delays[:-1] - target) <= near) & (np.abs(delays[1:] - target) <= near)
    near_max = float(steps[inside].max()) if inside.any() else float("nan")
    return {"step_max_ps": float(steps.max()), "step_min_ps": float(steps.min()), "step_near_ps": near_max}


def band_spread(band, low=RANGE_PS[0], high=RANGE_PS[1]):
    """Largest distance in ps of the 2 and 8 GHz phase delay from the 4 GHz one, over the codes whose
    4 GHz delay lies within LOW..HIGH. BAND holds one row (2, 4, 8 GHz) per code."""
    band = np.asarray(band, dtype=float)
    if band.ndim != 2 or band.shape[1] != 3 or not np.all(np.isfinite(band)):
        raise ValueError("band must hold finite rows of (2, 4, 8 GHz) delays")
    inside = (band[:, 1] >= low) & (band[:, 1] <= high)
    if not inside.any():
        raise ValueError(f"no code has a 4 GHz delay within {low} to {high} ps")
    rows = band[inside]
    return float(np.max(np.abs(rows[:, [0, 2]] - rows[:, [1]])))


def data_delays(small_signal, codes, excess):
    """Delay at the data's swing for every code: the small-signal delay plus the excess measured at
    CODES, interpolated linearly in the code between them."""
    small_signal = np.asarray(small_signal, dtype=float)
    codes = np.asarray(codes, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if small_signal.ndim != 1 or small_signal.size < 2 or not np.all(np.isfinite(small_signal)):
        raise ValueError("small-signal delays must be a finite 1-D array of at least two codes")
    if codes.shape != excess.shape or codes.size < 2 or not np.all(np.isfinite(excess)):
        raise ValueError("excess needs finite values at two codes or more")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != small_signal.size - 1:
        raise ValueError("excess codes must rise and span the whole code range")
    return small_signal + np.interp(np.arange(small_signal.size), codes, excess)


def with_step(deck, step, stop=views.SINE_STOP):
    """DECK with its transient's largest step set to STEP, the stop time STOP kept."""
    old = f"tran {views.LINE_STEP:.3g} {stop:.4g}"
    if deck.count(old) != 1:
        raise ValueError(f"deck holds no single '{old}' line")
    return deck.replace(old, f"tran {step:.3g} {stop:.4g}")


def swing_run(header, netlist, folder, code, start, nodeset):
    """views.data_swing_run at SWING_STEP."""
    name = f"swing{code:02d}"
    deck = views.line_transient_deck(header, netlist, code, start["trip"], views.DATA_SWING, start,
                                     data_name=f"{name}.txt", nodeset=nodeset)
    views.check_convergence(spice.run(with_step(deck, SWING_STEP), name, folder))
    delays, swings, current, vfoot = views.sine_cell_delays(folder, f"{name}.txt")
    return float(np.mean(delays[views.DATA_CELLS])) * 1e12, delays, swings, current, vfoot


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()

    start = views.bias_operating_point(header, netlist, folder)
    print(f"bias view: loop {start['loop_ua']:.2f} uA a branch, vfoot {start['node_vfoot']:.4f} V, "
          f"cell trip point {start['trip']:.4f} V")
    print(f"loop_ua = {start['loop_ua']:.3f}")
    print(f"loads: a tap cell on each of the {views.CELLS + 1} line nodes, tap {views.MAIN_TAP} at +15 into the TIA")

    log, band, gain_dc, gain_8 = views.line_sweep(header, netlist, folder, CODES, start, "delay_line",
                                                  octave_points=OCTAVE_POINTS)
    values = spice.measures(log, ["i(vdd)", "v(vfoot)"])
    small = band[:, 1]

    # transient at the data swing on the switched bias
    # Each transient starts from the sweep's operating point at code 0, where its own code lines start. From
    # the trip point its first operating point took gmin stepping, a third of the transient's CPU at tt.
    line_start = views.node_voltages(folder / "code00_nodes.txt")
    excess = []
    for code in SWING_CODES:
        data, delays, swings, current, vfoot = swing_run(header, netlist, folder, code, start, line_start)
        excess.append(data - small[code])
        print(f"code {code:2d} at {views.DATA_SWING} Vppd: cells " + " ".join(f"{d * 1e12:6.2f}" for d in delays)
              + " ps, swing " + " ".join(f"{s * 1e3:5.0f}" for s in swings) + " mVppd")
        print(f"code {code:2d} view check: vfoot {vfoot:.4f} V switched against {values['v(vfoot)']:.4f} V "
              f"in the view, cells {-current * 1e3:.3f} mA against {-values['i(vdd)'] * 1e3:.3f} mA")
        print(f"data_delay_{code}_ps = {data:.3f}")
        print(f"excess_{code}_ps = {excess[-1]:.3f}")
        print(f"vfoot_error_{code}_mv = {(vfoot - values['v(vfoot)']) * 1e3:.2f}")
    delay = data_delays(small, SWING_CODES, excess)
    steps = code_steps(delay)

    for code in CODES:
        print(f"code {code:2d}: {band[code, 0]:6.2f} {band[code, 1]:6.2f} {band[code, 2]:6.2f} ps"
              f"  at swing {delay[code]:6.2f} ps  dc {gain_dc[code]:+5.2f} dB  8 GHz {gain_8[code] - gain_dc[code]:+5.2f} dB")
    print(f"small_min_ps = {small.min():.3f}")
    print(f"small_max_ps = {small.max():.3f}")
    print(f"min_ps = {delay.min():.3f}")
    print(f"max_ps = {delay.max():.3f}")
    print(f"step_max_ps = {steps['step_max_ps']:.3f}")
    print(f"step_min_ps = {steps['step_min_ps']:.3f}")
    if np.isnan(steps["step_near_ps"]):
        print(f"no two adjacent codes lie within {NEAR_PS} ps of {TARGET_PS} ps")
    else:
        print(f"step_near_ps = {steps['step_near_ps']:.3f}")
    print(f"spread_ps = {band_spread(band):.3f}")
    print(f"gain_dc_db = {gain_dc.min():.3f}")
    print(f"gain_dc_max_db = {gain_dc.max():.3f}")
    print(f"power_mw = {-values['i(vdd)'] * corner['vdd'] * 1e3 / views.CELLS:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"delay bench failed: {failure}")
        sys.exit(1)
