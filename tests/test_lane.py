# ---------------------------------------------------------------------------
# test_lane.py : lane bench bit comparison, word capture and kickback
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

import lane
from freda import measure, tx


# ---------------------------------------------------------------------------
# compare
# ---------------------------------------------------------------------------
def _sent():
    return tx.prbs7(lane.FLIGHT_BITS + lane.CHECKED_BITS + lane.TAIL_BITS)


LATE = 24          # bits of the stream sent before the first one received


def test_compare_counts_no_errors_on_a_shifted_copy():
    sent = _sent()
    received = sent[LATE:].copy()
    assert lane.compare(received, sent) == (0, lane.CHECKED_BITS)


def test_compare_counts_flips_inside_the_checked_bits_only():
    sent = _sent()
    received = sent[LATE:].copy()
    received[lane.FLIGHT_BITS - LATE + 3] ^= 1          # checked bit
    received[lane.FLIGHT_BITS - LATE + 10] ^= 1         # checked bit
    received[lane.FLIGHT_BITS - LATE - 5] ^= 1          # before the checked bits
    received[lane.FLIGHT_BITS + lane.CHECKED_BITS - LATE + 2] ^= 1   # after them
    assert lane.compare(received, sent) == (2, lane.CHECKED_BITS)


def test_compare_refuses_a_stream_that_misses_checked_bits():
    sent = _sent()
    with pytest.raises(measure.MeasurementError):
        lane.compare(sent[lane.FLIGHT_BITS + 6:], sent)


def test_compare_refuses_garbled_input():
    sent = _sent()
    with pytest.raises(measure.MeasurementError):
        lane.compare(np.array([]), sent)


# ---------------------------------------------------------------------------
# word capture
# ---------------------------------------------------------------------------
def _waves(words, vdd=0.7, period=500e-12):
    """din outputs that hold each word for one ck2g period, changing at the falling edge."""
    time = np.arange(0, (len(words) + 1) * period, period / 100)
    slot = np.minimum((time // period).astype(int), len(words) - 1)
    waves = {"time": time, "v(ck2g)": np.where((time % period) < period / 2, 0.0, vdd)}
    for bit in range(8):
        waves[f"v(din{bit})"] = vdd * np.array([words[index][bit] for index in slot], dtype=float)
    return waves


def test_received_bits_keeps_din_order_and_start():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 0, 0, 1, 0, 1, 0]]
    waves = _waves(words)
    bits = lane.received_bits(waves, 0.7, start=0.0)
    assert list(bits[:8]) == words[0] and list(bits[8:16]) == words[1]
    later = lane.received_bits(waves, 0.7, start=600e-12)
    assert list(later[:8]) == words[1]


# ---------------------------------------------------------------------------
# clock placement
# ---------------------------------------------------------------------------
def _data_wave(latency, bits):
    """BITS at +-0.1 V, each peaking LATENCY after its start at the transmitter, joined linearly between the
    peaks, so the eye is highest exactly at the peaks."""
    time = np.arange(0.0, lane.LEAD_IN + latency + (bits.size + 4) * lane.UI, 1e-12)
    peaks = lane.LEAD_IN + latency + np.arange(bits.size) * lane.UI
    return time, np.interp(time, peaks, np.where(bits > 0, 0.1, -0.1), left=0.0, right=0.0)


@pytest.mark.parametrize("guess_ui", [-1.75, -1.0, 0.0, 0.6, 1.5])
def test_best_alignment_finds_the_centre_from_a_guess_within_two_ui(guess_ui):
    bits = tx.prbs7(lane.PHASE_BITS)
    latency = 2.5e-9
    time, wave = _data_wave(latency, bits)
    centre, found = lane.best_alignment(time, wave, bits, latency + guess_ui * lane.UI)
    assert abs(centre - latency) < 3e-12
    assert found.height > 0.19
    assert found.width > 0.6


def test_best_alignment_sees_a_late_stream_as_late():
    bits = tx.prbs7(lane.PHASE_BITS)
    time, wave = _data_wave(2.5e-9 + lane.UI, bits)
    centre, _ = lane.best_alignment(time, wave, bits, 2.5e-9)
    assert abs(centre - (2.5e-9 + lane.UI)) < 3e-12


def test_best_alignment_refuses_a_garbled_wave():
    bits = tx.prbs7(lane.PHASE_BITS)
    time, wave = _data_wave(2.5e-9, bits)
    wave[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        lane.best_alignment(time, wave, bits, 2.5e-9)


@pytest.mark.parametrize("guess_ui", [-2.0, 0.0, 2.0])
def test_phase_stop_keeps_every_alignment_that_the_search_reads(guess_ui):
    bits = tx.prbs7(lane.PHASE_BITS)
    latency = 2.5e-9
    time, wave = _data_wave(latency, bits)
    guess = latency + guess_ui * lane.UI
    whole = lane.best_alignment(time, wave, bits, guess)
    kept = time <= lane.phase_stop(guess)
    assert time[-1] > lane.phase_stop(guess) + lane.UI
    cut = lane.best_alignment(time[kept], wave[kept], bits, guess)
    assert cut[0] == pytest.approx(whole[0], abs=1e-15)
    assert cut[1].height == pytest.approx(whole[1].height) and cut[1].width == pytest.approx(whole[1].width)

    # the latest alignment of the search reads the same eye from the cut run
    latest = lane.LEAD_IN + guess + lane.PHASE_SEARCH_UI * lane.UI - lane.UI / 2
    eyes = [measure.eye(time[part], wave[part], lane.UI, latest, lane.PHASE_FIRST, lane.PHASE_CHECKED, bits=bits)
            for part in (kept, slice(None))]
    assert eyes[0] == eyes[1]


# ---------------------------------------------------------------------------
# bias start
# ---------------------------------------------------------------------------
BIAS_NETLIST = """.subckt bias iref clk i_ctle i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 i_edac i_rep_in vfoot vdd vss
NMn1 vbn vbn vss vss nmos_lvt l=20n nfin=2
.ends
.subckt dcell inp inn outp outn k0 k1 k2 k3 k4 k5 vfoot vdd vss
NMFOOT vssv vfoot vss vss nmos_lvt l=20n nfin=480
.ends
"""
VIEW = {"node_vbp": 0.4193, "node_vs": 0.0916, "node_a1": 0.5051, "node_a2": 0.5047, "node_od": 0.4259,
        "node_vfoot": 0.3053}


def test_bias_deck_settles_from_the_view_and_averages_the_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_NETLIST)
    lines = lane.views.bias_deck("header.spice", netlist, stop=lane.BIAS_SETTLE, start=VIEW, clock_start=1e-12,
                                 window=lane.BIAS_WINDOW).splitlines()
    assert (".ic v(xbias.vbp)=0.4193 v(xbias.vs)=0.0916 v(xbias.a1)=0.5051 v(xbias.a2)=0.5047 "
            "v(xbias.od)=0.4259") in lines
    assert not any(line.startswith(".ic") and "{vdd}" in line for line in lines)
    clock = next(line for line in lines if line.startswith("vclk "))
    assert clock.split("pulse(0 {vdd} ")[1].startswith("1e-12 15p 15p 2.35")
    assert "tran 5p 1e-07" in lines
    assert "meas tran foot0 avg i(vm_foot0) from=7.5e-08 to=1e-07" in lines
    assert "meas tran node_vs avg v(xbias.vs) from=7.5e-08 to=1e-07" in lines
    assert sum(line.startswith("nfoot") and "nfin=480" in line for line in lines) == 6
    with pytest.raises(KeyError):
        lane.views.bias_deck("header.spice", netlist, start={"node_vbp": 0.42})


def test_bias_deck_from_zero_is_unchanged_without_a_start(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_NETLIST)
    lines = lane.views.bias_deck("header.spice", netlist).splitlines()
    assert lines[0] == "* bias start-up from zero current"
    assert ".ic v(xbias.vbp)={vdd} v(xbias.a1)=0 v(xbias.a2)=0 v(xbias.vs)=0" in lines
    assert "tran 5p 5e-07" in lines
    assert "meas tran node_vs avg v(xbias.vs) from=4e-07 to=5e-07" in lines


def test_bias_from_view_returns_the_settled_loop_and_fails_on_a_missing_measure(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_NETLIST)
    monkeypatch.setattr(lane.spice, "header_and_netlist", lambda: (Path("header.spice"), netlist))
    values = {"foot0": 1.2312e-3, "node_vfoot": 0.30416, "node_vbp": 0.42155, "node_vs": 0.091015, "node_a1": 0.5019, "node_a2": 0.50165,
              "node_od": 0.42602}
    log = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    monkeypatch.setattr(lane.spice, "run", lambda text, name, folder: log)
    found = lane.bias_from_view(VIEW, tmp_path)
    assert found == pytest.approx(values)
    assert lane.bias_start(found, "xrx.xbias").startswith(".ic v(xrx.xbias.vbp)=0.42155 v(xrx.xbias.vs)=0.091015")
    monkeypatch.setattr(lane.spice, "run", lambda text, name, folder: log.replace("node_od", "node_x"))
    with pytest.raises(lane.spice.SimulationError):
        lane.bias_from_view(VIEW, tmp_path)


# ---------------------------------------------------------------------------
# slicer kickback
# ---------------------------------------------------------------------------
def _pulse_delay(text):
    """Start of the first rising ramp of the bench clock's positive side, inf for a clock that never starts."""
    block = re.search(r"^bckp ckp_src 0 v=pwl\(time,\n((?:\+ .*\n)+)", text, re.M)[1]
    corners = [tuple(map(float, line[2:].strip(",)").split(","))) for line in block.splitlines()]
    rising = [before[0] for before, after in zip(corners, corners[1:]) if after[1] > before[1]]
    return rising[0] if rising else np.inf


def _stop(text):
    return float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])


def _fake_front(decks, kick=-0.012, tau=15e-12, vdd=0.7, ramp=10e-12):
    """ngspice stand-in: the TIA output settles towards 130 mV, and every rising edge of ck0 or ck180 (30 ps
    behind the bench clock) adds a glitch of KICK that starts 1 ps later and peaks TAU after that."""
    def run(text, name, folder):
        decks[name] = text
        stop, delay = _stop(text), _pulse_delay(text)
        time = np.arange(0.0, stop + 0.1e-12, 0.5e-12)
        first = delay + 30e-12
        even = first + 2 * lane.UI * np.arange(int(stop / (2 * lane.UI)) + 1)
        even = even[even < stop - ramp]
        odd = even + lane.UI
        corners = [(0.0, 0.0)] + [(edge + side * ramp / 2, level) for edge in even
                                  for side, level in ((-1, 0.0), (1, vdd), (2 * lane.UI / ramp - 1, vdd),
                                                      (2 * lane.UI / ramp + 1, 0.0))]
        ck0 = np.interp(time, *zip(*corners))
        ck180 = np.where(time < first, vdd, vdd - ck0)
        x = np.maximum(time[:, None] - np.concatenate([even, odd])[None, :] - 1e-12, 0.0) / tau
        diff = 0.13 - 0.002 * np.exp(-time / 1e-9) + kick * (x * np.exp(1 - x)).sum(axis=1)
        columns = np.column_stack([time, 0.45 + diff / 2, 0.45 - diff / 2, ck0, ck180])
        np.savetxt(Path(folder) / re.search(r"wrdata (\S+)", text)[1], columns,
                   header="time " + " ".join(lane.KICK_PROBES), comments="")
        return "freda_run_complete"
    return run


def test_kickback_run_holds_the_twin_clock_and_measures_the_other_phase(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(lane.spice, "run", _fake_front(decks))
    monkeypatch.setattr(lane.spice, "header_and_netlist", lambda: (Path("header.spice"), Path("cells.spice")))
    settings = {"ctle": 7, "delay": 21, "taps": [-4, 15, -2, 3, 1], "edac": 11, "clock_delay": 0.85e-12}
    found = lane.kickback_run(settings, tmp_path, {"name": "tt", "vdd": 0.7}, [".ic v(xrx.xbias.vbp)=0.42"])

    clocked, twin = decks["lane_kickback"], decks["lane_kickback_held"]
    start = _pulse_delay(clocked)
    assert start > lane.KICK_STEP + lane.FLIGHT
    assert (start - settings["clock_delay"]) / (2 * lane.UI) == pytest.approx(round(start / (2 * lane.UI)), abs=1e-3)
    assert _pulse_delay(twin) > _stop(twin)
    assert _stop(clocked) == _stop(twin)
    assert ".ic v(xrx.xbias.vbp)=0.42" in clocked
    assert found.instants == lane.KICK_INSTANTS
    x = (np.array([1, 2, 3]) * lane.UI - 1e-12) / 15e-12
    assert found.sampled == pytest.approx(0.012 * np.sum(x * np.exp(1 - x)), rel=0.01)
    x = 1 + np.array([0, 1, 2, 3]) * lane.UI / 15e-12
    assert found.peak == pytest.approx(0.012 * np.sum(x * np.exp(1 - x)), rel=0.01)


def test_kickback_run_fails_with_its_simulation(tmp_path, monkeypatch):
    def broken(text, name, folder):
        raise lane.spice.SimulationError(f"{name}.sp: timestep too small")
    monkeypatch.setattr(lane.spice, "run", broken)
    monkeypatch.setattr(lane.spice, "header_and_netlist", lambda: (Path("header.spice"), Path("cells.spice")))
    settings = {"ctle": 7, "delay": 21, "taps": [-4, 15, -2, 3, 1], "edac": 11, "clock_delay": 0.0}
    with pytest.raises(lane.spice.SimulationError):
        lane.kickback_run(settings, tmp_path, {"name": "tt", "vdd": 0.7}, [])


# ---------------------------------------------------------------------------
# run cost
# ---------------------------------------------------------------------------
def test_run_cost_shares_the_cpu_by_analysis_time(tmp_path, monkeypatch):
    (tmp_path / "lane.log").write_text("Total analysis time (seconds) = 200\nTransient analysis time = 150\n")
    monkeypatch.setattr(lane.spice, "run_cpu", lambda name, folder: {"lane": 100.0}[name])
    operating_point, per_ui = lane.run_cost(tmp_path, "lane", 10 * lane.UI)
    assert operating_point == pytest.approx(25.0)
    assert per_ui == pytest.approx(7.5)


def test_run_cost_fails_without_the_analysis_times(tmp_path, monkeypatch):
    (tmp_path / "lane.log").write_text("Transient analysis time = 150\n")
    monkeypatch.setattr(lane.spice, "run_cpu", lambda name, folder: 100.0)
    with pytest.raises(lane.spice.SimulationError):
        lane.run_cost(tmp_path, "lane", 10 * lane.UI)
    with pytest.raises(lane.spice.SimulationError):
        lane.run_cost(tmp_path, "missing", 10 * lane.UI)


# ---------------------------------------------------------------------------
# committed model table
# ---------------------------------------------------------------------------
TT = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "dlwire": 1.0}


def test_lane_fits_its_own_table_at_doubled_wire_loads():
    assert lane.committed_model(TT | {"name": "ss", "process": "ss", "dlwire": 2.0}) is None


def test_lane_takes_the_committed_table_at_its_corner():
    assert lane.committed_model(TT)["corner"] == TT


def test_lane_refuses_a_table_of_other_corner_values():
    with pytest.raises(lane.tables.TableError):
        lane.committed_model(TT | {"temp": 110.0})


def test_table_check_prints_the_changed_count(capsys):
    table = lane.tables.read(TT)
    moved = dict(table, reference_code=table["reference_code"] + 1)
    lane.committed_table_check(TT, moved)
    printed = capsys.readouterr().out
    assert "table entry changed: reference_code" in printed
    assert "table_changed_entries = 1" in printed
    lane.committed_table_check(TT, table)
    assert "table_changed_entries = 0" in capsys.readouterr().out
