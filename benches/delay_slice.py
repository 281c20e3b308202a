# ---------------------------------------------------------------------------
# delay_slice.py : every delay cell's delay in the slice, the line fed by the CTLE from the channel
# ---------------------------------------------------------------------------
# The front of the slice runs as the lane runs it: PRBS7 from the bench transmitter through the host channel
# and the pads, rx_term, the CTLE at the model's code, the FFE with the logic's tap codes from its bring-up on
# the corner's committed model table, the bias cell clocked by the divider's ck2g and started from a bias-only
# run settled from the bias view. The line code is the one on the command line, 0 or 63. Each cell's delay is
# the lag at the peak of the cross-correlation of its input and its output over bits 40 to 128. The shortest
# delay of the code is the longest of the four cells at code 0, and the longest delay the shortest of them at
# code 63, so every cell, cell 1 behind the CTLE included, is judged.
import sys

import numpy as np

import lane
from freda import measure, spice, tx, views
from model import tables

CELLS          = views.CELLS
CODES          = {0: "min", 63: "max"}    # code: the figure it gives
FIRST_BIT      = lane.FLIGHT_BITS
LAST_BIT       = 128
RESET_END      = 20e-12               # s, the divider's reset released
CELL_LAG       = (20e-12, 150e-12)   # one cell, 40 to 100 ps over the code and the corners
LINE           = [f"xrx.xffe.line{node}{side}" for node in range(CELLS + 1) for side in "pn"]
PROBES         = [f"v({name})" for name in LINE] + ["v(vfoot)"]


def table_codes(corner, folder):
    """The logic's codes on the committed model table of the corner's name: the model's CTLE code that the
    table holds, and the taps and threshold from a bring-up of the logic on that table. At a temperature or
    wire load that the table was not fitted at, the codes are those of the corner's own point."""
    table = tables.read(corner, exact=False)
    result = lane.bringup(tables.path(corner["name"]), folder)
    if result["state"] != "READY":
        raise spice.SimulationError(f"the logic ended its bring-up in {result['state']}, not READY")
    fitted = table["corner"]
    print(f"codes from the logic's bring-up on {tables.path(corner['name']).relative_to(lane.ROOT)} "
          f"(fitted at {fitted['temp']:g} C, dlwire {fitted['dlwire']:g})")
    return {"ctle": int(table["ctle_code"]), "taps": list(result["taps"]), "edac": result["dlev"],
            "clock_delay": 0.0}


def cell_delays(waves, first, last):
    """Delay (s) of each cell between its input and output nodes over FIRST to LAST, and the swing (V pp)
    at each line node, the line input first."""
    time = waves["time"]
    nodes = [waves[f"v({LINE[2 * node]})"] - waves[f"v({LINE[2 * node + 1]})"] for node in range(CELLS + 1)]
    delays = np.array([measure.data_delay(time, nodes[cell], nodes[cell + 1], first, last, 1, CELL_LAG)
                       for cell in range(CELLS)])
    swings = np.array([measure.swing_pp(time, node, first, last) for node in nodes])
    return delays, swings


def worst_cell(delays, figure):
    """Index of the cell that sets FIGURE: the longest delay for the shortest of the code ("min"), the
    shortest for the longest ("max")."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CELLS,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"a delay for each of the {CELLS} cells is needed")
    if figure == "min":
        return int(np.argmax(delays))
    if figure == "max":
        return int(np.argmin(delays))
    raise ValueError(f"no figure {figure!r}")


def line_run(settings, code, folder, initial, corner):
    """The front at line code CODE: each cell's delay and each node's swing over the checked bits, and the
    mean gate line over them."""
    stim = tx.stimulus(LAST_BIT + 8, lead_in=lane.LEAD_IN)
    arrival = lane.LEAD_IN + lane.FLIGHT
    first, last = arrival + FIRST_BIT * lane.UI, arrival + LAST_BIT * lane.UI
    stop = last + CELLS * CELL_LAG[1]
    name = f"slice_code{code:02d}"
    # The lane holds the divider in reset for its first 0.3 ns, and ck2g with it. The bias loop's switched
    # capacitor idles meanwhile, and its gate line sank by 2.6 mV and took longer than the run to come back
    # (ff, -10 C), slowing every cell by 2 to 3 ps against the loop's own steady state. Here reset ends after
    # RESET_END, which keeps the divider's reset state for the operating point; with no reset at all the
    # operating point failed at ss, -10 C and tt, 110 C.
    text = lane.deck(stim, dict(settings, delay=code), stop, f"FREDA delay line in the slice, code {code}, "
                     f"{corner['name']}", PROBES, initial, lane.front_top(), lane.FRONT_SUPPLIES,
                     waves=f"{name}.txt", reset_release=RESET_END)
    spice.run(text, name, folder)
    waves = lane.read_waves(folder / f"{name}.txt")
    delays, swings = cell_delays(waves, first, last)
    inside = (waves["time"] >= first) & (waves["time"] <= last)
    vfoot = float(np.mean(waves["v(vfoot)"][inside]))
    return delays, swings, vfoot


def main(code):
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    lane.ladder.write_ladder(folder / "channel.sp")

    view = views.bias_operating_point(header, netlist, folder)
    settings = table_codes(corner, folder)
    print(f"ctle_code = {settings['ctle']}")
    for tap, tap_code in enumerate(settings["taps"]):
        print(f"tap{tap}_code = {tap_code}")
    print(f"dlev_code = {settings['edac']}")
    values = lane.bias_from_view(view, folder)
    print(f"bias settled: vfoot {values['node_vfoot']:.4f} V, footer {values['foot0'] * 1e6:.3f} uA")
    initial = [lane.bias_start(values, "xrx.xbias")]

    delays, swings, vfoot = line_run(settings, code, folder, initial, corner)
    print(f"code {code:2d}: cells " + " ".join(f"{d * 1e12:6.2f}" for d in delays) + " ps, nodes "
          + " ".join(f"{s * 1e3:4.0f}" for s in swings) + " mVppd, vfoot "
          + f"{vfoot:.4f} V ({(vfoot - values['node_vfoot']) * 1e3:+.2f} mV against the settled bias)")
    for cell, delay in enumerate(delays, start=1):
        print(f"cell{cell}_ps = {delay * 1e12:.3f}")
    for node, swing in enumerate(swings):
        print(f"line{node}_mvppd = {swing * 1e3:.1f}")
    print(f"vfoot_shift_mv = {(vfoot - values['node_vfoot']) * 1e3:.2f}")
    worst = worst_cell(delays, CODES[code])
    print(f"{CODES[code]}_ps = {delays[worst] * 1e12:.3f}")
    print(f"{CODES[code]}_cell = {worst + 1}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in {str(code) for code in CODES}:
        print("usage: delay_slice.py " + "|".join(str(code) for code in CODES))
        sys.exit(2)
    try:
        sys.exit(main(int(sys.argv[1])))
    except (spice.SimulationError, measure.MeasurementError, tables.TableError, ValueError, KeyError) as failure:
        print(f"delay_slice bench failed: {failure}")
        sys.exit(1)
