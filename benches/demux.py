# ---------------------------------------------------------------------------
# demux.py : bit order and valid window of both demultiplexers
# ---------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from freda import spice
from freda.clocking import (EDGE, PERIOD, POWER_UP, RAMP, TIA_CM, TIA_OHMS, bench_deck, clock_sources, crossings,
                            expected_error, prbs7, slicer_front, stream_levels)

EDGES_FIRST_RISE = 40e-12
FIRST_RISE = POWER_UP + 50e-12
RELEASE = FIRST_RISE + 3.4 * PERIOD
STATES = 4
# largest time step of the latch trees' runs; the window is read from interpolated crossings
STEP = 2e-12
# Words are read from the three ck2g captures after READ_FROM. At ss_cold the capture 1.03 ns after the release
# still held a reset word and the one at 1.53 ns was in order in all four runs.
READ_FROM = 1.25e-9
READ_TO = 2.8e-9


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def sample_bits(time, wave, level, instants):
    """Logic value of the wave at each instant, 1 above level."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise ValueError("time and wave must be finite and of equal length")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, wave) > level).astype(int)


def valid_window(time, waves, level, captures):
    """Quiet time of every wave around each capture instant.

    Returns the least window (setup plus hold), the least setup and the least hold in seconds, over
    the captures that have a transition of some wave on both sides."""
    edges = np.sort(np.concatenate([crossings(time, wave, level) for wave in waves]))
    windows, setups, holds = [], [], []
    for capture in captures:
        before, after = edges[edges <= capture], edges[edges > capture]
        if before.size and after.size:
            setups.append(capture - before[-1])
            holds.append(after[0] - capture)
            windows.append(setups[-1] + holds[-1])
    if not windows:
        raise ValueError("no capture instant has a transition on both sides")
    return min(windows), min(setups), min(holds)


def interleave(even_words, odd_words):
    """din stream from per-capture words: din[2i] is even q_i and din[2i+1] odd q_i, din[0] first."""
    even_words, odd_words = np.asarray(even_words), np.asarray(odd_words)
    if even_words.shape != odd_words.shape or even_words.ndim != 2:
        raise ValueError("even and odd words must be two arrays of equal shape, one row a capture")
    stream = np.empty((even_words.shape[0], 2 * even_words.shape[1]), dtype=int)
    stream[:, 0::2], stream[:, 1::2] = even_words, odd_words
    return stream.reshape(-1)


def find_offset(stream, pattern):
    """Offset k at which the stream equals the periodic pattern from bit k, or None."""
    stream, pattern = np.asarray(stream, dtype=int), np.asarray(pattern, dtype=int)
    if stream.size == 0 or pattern.size == 0:
        raise ValueError("stream and pattern must not be empty")
    length = pattern.size
    for offset in range(length):
        if np.array_equal(stream, pattern[(offset + np.arange(stream.size)) % length]):
            return offset
    return None


# ---------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------
def clock_edges(corner, folder):
    """Rising edges of ck0 and ck180 from a short run of clkbuf with the lane's slicers and the assembly's
    input inverters."""
    header, netlist = spice.header_and_netlist()
    stop = EDGES_FIRST_RISE + 6 * PERIOD
    data = folder / "edges.data"
    deck = f"""* demux bench: clock edges
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{clock_sources(EDGES_FIRST_RISE)}
xclkbuf ckp ckn ck0 ck180 vdd 0 clkbuf
cw0 ck0 0 {{1f*cscale}}
cw1 ck180 0 {{1f*cscale}}
vyp yp_src 0 {TIA_CM + 0.05}
vyn yn_src 0 {TIA_CM - 0.05}
ryp yp_src yp {{{TIA_OHMS}*rscale}}
ryn yn_src yn {{{TIA_OHMS}*rscale}}
xs0 yp yn ck0 q0 qb0 0 0 vdd 0 slicer
xs1 yp yn ck0 q1 qb1 0 0 vdd 0 slicer
xs2 yp yn ck180 q2 qb2 0 0 vdd 0 slicer
xs3 yp yn ck180 q3 qb3 0 0 vdd 0 slicer
Nd0p d0 ck0 vdd vdd pmos_lvt l=20n nfin=4
Nd0n d0 ck0 0 0 nmos_lvt l=20n nfin=4
Nd1p d1 ck0 vdd vdd pmos_lvt l=20n nfin=4
Nd1n d1 ck0 0 0 nmos_lvt l=20n nfin=4
Nd2p d2 ck180 vdd vdd pmos_lvt l=20n nfin=4
Nd2n d2 ck180 0 0 nmos_lvt l=20n nfin=4
.tran 1p {stop:.4e}
.control
run
wrdata {data.name} v(ck0) v(ck180)
.endc
.end
"""
    spice.run(deck, "edges", folder)
    waves = spice.read_wrdata(data, ["ck0", "ck180"])
    level = corner["vdd"] / 2
    rise0 = crossings(waves["x"], waves["ck0"], level, "rise")
    rise180 = crossings(waves["x"], waves["ck180"], level, "rise")
    if rise0.size < 3 or rise180.size < 3:
        raise spice.SimulationError("clkbuf did not toggle in the edge run")
    return rise0[1] - EDGES_FIRST_RISE - PERIOD, rise180[1] - EDGES_FIRST_RISE - 1.5 * PERIOD


def run_case(name, corner, folder, levels, first_edge, sent, release):
    vdd = corner["vdd"]
    settle = release + READ_FROM
    stop = release + READ_TO
    sources = [clock_sources(FIRST_RISE, held=True), f"vrstb rstb 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
               slicer_front(levels, first_edge, RAMP)]
    outputs = [f"din{i}" for i in range(8)] + [f"err{i}" for i in range(8)]
    saves = ["v(ck2g)"] + [f"v({net})" for net in outputs]
    data = folder / f"{name}.data"
    deck = bench_deck(f"demux bench: {name}", "\n".join(sources), stop, STEP, saves, data.name, power_up=True)
    spice.run(deck, name, folder)
    waves = spice.read_wrdata(data, ["ck2g"] + outputs)
    time, level = waves["x"], vdd / 2
    captures = crossings(time, waves["ck2g"], level, "rise")
    captures = captures[(captures > settle) & (captures < time[-1] - 5e-12)]
    if captures.size < 3:
        raise spice.SimulationError(f"{name}: fewer than three ck2g captures after settling")
    words = {net: sample_bits(time, waves[net], level, captures) for net in outputs}
    even = np.array([words[f"din{2 * i}"] for i in range(4)]).T
    odd = np.array([words[f"din{2 * i + 1}"] for i in range(4)]).T
    even_error = np.array([words[f"err{2 * i}"] for i in range(4)]).T
    odd_error = np.array([words[f"err{2 * i + 1}"] for i in range(4)]).T
    window, setup, hold = valid_window(time, [waves[net] for net in outputs], level, captures)
    return {
        "data_offset": find_offset(interleave(even, odd), sent["data"]),
        "error_offset": find_offset(interleave(even_error, odd_error), sent["error"]),
        "window": window, "setup": setup, "hold": hold, "words": captures.size,
    }


# ---------------------------------------------------------------------------
# demux bench
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner()
    folder = spice.run_folder()
    insertion0, insertion180 = clock_edges(corner, folder)
    print(f"ck0_insertion_ps = {insertion0 * 1e12:.2f}")
    print(f"ck180_insertion_ps = {insertion180 * 1e12:.2f}")

    # Bit k is centred on the k-th sampling edge, ck0 for even bits and ck180 for odd ones. The large bits
    # set the size of each bit, so the error slicers' words differ from the data.
    cycles = 48
    bits = (prbs7(127) * 2)[:2 * cycles]
    large = (prbs7(127, seed=0x35) * 2)[:2 * cycles]
    levels = stream_levels(bits, large)
    first_edge = FIRST_RISE + (insertion0 + insertion180) / 2 - PERIOD / 4
    sent = {"data": prbs7(127), "error": list(expected_error(prbs7(127), prbs7(127, seed=0x35)))}

    # Every run starts from power-up and releases rstb on a later ck0 edge than the one before, so the four
    # runs meet the data in each of the divider's four states.
    cases = [(f"release{k}", RELEASE + k * PERIOD) for k in range(STATES)]

    # each case is its own ngspice run in its own files, so outside signoff they run side by side
    def run(case):
        name, release = case
        return name, run_case(name, corner, folder, levels, first_edge, sent, release)

    with ThreadPoolExecutor(spice.pool_size(len(cases))) as pool:
        results = dict(pool.map(run, cases))

    for name, result in results.items():
        ordered = result["data_offset"] is not None and result["error_offset"] is not None
        print(f"{name}_order = {int(ordered)}")
        print(f"{name}_offset = {-1 if result['data_offset'] is None else result['data_offset']}")
        print(f"{name}_words = {result['words']}")
        print(f"{name}_window_ps = {result['window'] * 1e12:.1f}")
        print(f"{name}_setup_ps = {result['setup'] * 1e12:.1f}")
        print(f"{name}_hold_ps = {result['hold'] * 1e12:.1f}")
    orders = [int(r["data_offset"] is not None and r["error_offset"] is not None) for r in results.values()]
    offsets = {result["data_offset"] for result in results.values()}
    print(f"order_reset = {orders[0]}")

    # Four distinct word offsets show that each release really met the data in its own divider state.
    print(f"states_distinct = {int(len(offsets) == STATES)}")
    print(f"order_states = {int(min(orders) == 1 and len(offsets) == STATES)}")
    print(f"window_ps = {min(r['window'] for r in results.values()) * 1e12:.1f}")
    print(f"setup_ps = {min(r['setup'] for r in results.values()) * 1e12:.1f}")
    print(f"hold_ps = {min(r['hold'] for r in results.values()) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"demux bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
