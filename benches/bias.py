# ---------------------------------------------------------------------------
# bias.py : bias start-up transient from zero current
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice, views

NOMINAL_A = 20e-6
TOLERANCE = 0.01
# The loop settles within 160 ns of the clock start at ss. Cut to their first 350 ns, the 500 ns runs
# of tt, ss and ff gave the footer current within 0.04 % and the settling time within 1 ns.
STOP      = 350e-9


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def period_average(time, signal, period):
    """Mean of SIGNAL over the period that ends at each sample, on a uniform grid of period/50."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise ValueError("waveform is missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise ValueError("waveform shorter than two periods")
    step = period / 50
    grid = np.arange(time[0], time[-1] + step / 2, step)
    sampled = np.interp(grid, time, signal)
    kernel = np.ones(50) / 50
    averaged = np.convolve(sampled, kernel, mode="valid")
    return grid[49:], averaged


def settle_time(time, signal, period, start, window, tolerance=TOLERANCE):
    """Time from START until the period average of SIGNAL last leaves TOLERANCE of its final value, the
    mean over the last WINDOW. Raises when the final window itself drifts by more than half the
    tolerance, because the run was then too short to show a settled value."""
    grid, averaged = period_average(time, signal, period)
    if grid[-1] - window <= start:
        raise ValueError("final window reaches back before the start")
    final_mask = grid >= grid[-1] - window
    final = averaged[final_mask].mean()
    if final == 0:
        raise ValueError("final value is zero, so no relative settling exists")
    halves = np.array_split(averaged[final_mask], 2)
    if abs(halves[1].mean() - halves[0].mean()) > tolerance / 2 * abs(final):
        raise ValueError("still drifting in the final window")
    outside = (np.abs(averaged - final) > tolerance * abs(final)) & (grid >= start)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return grid[min(last + 1, grid.size - 1)] - start


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    corner = spice.corner()
    log = spice.run(views.bias_deck(header, netlist, stop=STOP), "bias_start", folder)
    names = (list(views.OUTPUTS) + [f"foot{cell}" for cell in range(views.FOOTERS)] + ["supply", "node_vfoot"]
             + [f"node_{node}" for node in views.LOOP_NODES])
    values = spice.measures(log, names)

    wave = spice.read_wrdata(folder / "bias_wave.txt", ["foot", "supply"])
    settle = settle_time(wave["x"], wave["foot"], 1 / views.CLOCK_HZ, views.CLOCK_START, views.FINAL_WINDOW)

    for name in views.OUTPUTS:
        print(f"{name}_ua = {values[name] * 1e6:.3f}")
    footers = np.array([values[f"foot{cell}"] for cell in range(views.FOOTERS)])
    for cell, current in enumerate(footers):
        print(f"footer{cell}_ua = {current * 1e6:.2f}")
    print(f"vfoot_v = {values['node_vfoot']:.4f}")
    print(f"loop_vs_v = {values['node_vs']:.4f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"power_mw = {-values['supply'] * corner['vdd'] * 1e3:.4f}")
    print(f"fixed_ratio = {values['i_ctle'] / NOMINAL_A:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
