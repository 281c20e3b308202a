# ---------------------------------------------------------------------------
# test_dcell.py : delay bench measurements
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

import dcell_review
import delay
from freda import spice, views

ROOT = Path(__file__).resolve().parents[1]
FREQ = 7.8125e6 * 2 ** (np.arange(121) / 12)


def pure_delay(seconds, freq=FREQ):
    return np.exp(-2j * np.pi * freq * seconds)


# ---------------------------------------------------------------------------
# phase delay
# ---------------------------------------------------------------------------
def test_phase_delay_of_a_pure_delay():
    result = delay.phase_delay(FREQ, pure_delay(250e-12), [2e9, 4e9, 8e9])
    assert result == pytest.approx([250.0, 250.0, 250.0], abs=1e-6)


def test_phase_delay_of_one_real_pole():
    pole = 5e9
    response = 1 / (1 + 1j * FREQ / pole)
    expected = np.arctan(4e9 / pole) / (2 * np.pi * 4e9) * 1e12
    assert delay.phase_delay(FREQ, response, [4e9])[0] == pytest.approx(expected, rel=1e-9)


def test_phase_delay_sign_follows_the_lag():
    assert delay.phase_delay(FREQ, np.conj(pure_delay(100e-12)), [4e9])[0] == pytest.approx(-100.0)


def test_phase_delay_rejects_a_frequency_off_the_sweep():
    with pytest.raises(ValueError):
        delay.phase_delay(FREQ, pure_delay(100e-12), [5e9])


def test_phase_delay_rejects_a_coarse_sweep():
    coarse = np.array([1e8, 2e9, 4e9, 8e9])
    with pytest.raises(ValueError):
        delay.phase_delay(coarse, pure_delay(250e-12, coarse), [4e9])


@pytest.mark.parametrize("freq, response", [
    (FREQ[:-1], pure_delay(100e-12)),
    (FREQ[::-1], pure_delay(100e-12)),
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0)),
    (FREQ, np.zeros_like(FREQ)),
    (np.array([]), np.array([])),
])
def test_phase_delay_rejects_garbled_input(freq, response):
    with pytest.raises(ValueError):
        delay.phase_delay(freq, response, [4e9])


# ---------------------------------------------------------------------------
# steps over the code
# ---------------------------------------------------------------------------
def test_code_steps_of_a_known_table():
    table = [60.0, 61.0, 63.0, 63.5, 66.5, 66.0]
    steps = delay.code_steps(table)
    assert steps["step_max_ps"] == pytest.approx(3.0)
    assert steps["step_min_ps"] == pytest.approx(-0.5)
    assert steps["step_near_ps"] == pytest.approx(2.0)


def test_code_steps_picks_the_largest_near_step_in_either_order():
    rising = [60.0, 60.5, 62.0, 62.2, 70.0]
    assert delay.code_steps(rising)["step_near_ps"] == pytest.approx(1.5)
    early = [60.0, 61.8, 62.0, 62.5, 70.0]
    assert delay.code_steps(early)["step_near_ps"] == pytest.approx(1.8)


def test_code_steps_without_codes_near_the_target():
    steps = delay.code_steps([40.0, 45.0, 50.0])
    assert np.isnan(steps["step_near_ps"])


@pytest.mark.parametrize("table", [[], [50.0], [50.0, np.nan, 52.0], [[50.0, 51.0]]])
def test_code_steps_rejects_garbled_input(table):
    with pytest.raises(ValueError):
        delay.code_steps(table)


# ---------------------------------------------------------------------------
# band spread
# ---------------------------------------------------------------------------
def test_band_spread_counts_only_codes_in_range():
    band = [[40.0, 45.0, 60.0], [61.0, 60.0, 57.0], [72.0, 70.0, 71.0]]
    assert delay.band_spread(band) == pytest.approx(3.0)


def test_band_spread_picks_the_worst_in_either_order():
    first = [[64.0, 60.0, 61.0], [70.0, 70.0, 72.0]]
    second = [[70.0, 70.0, 72.0], [60.0, 60.0, 56.0]]
    assert delay.band_spread(first) == pytest.approx(4.0)
    assert delay.band_spread(second) == pytest.approx(4.0)


@pytest.mark.parametrize("band", [[[40.0, 45.0, 46.0]], [[60.0, 60.0]], [[60.0, np.inf, 60.0]]])
def test_band_spread_rejects_garbled_or_empty_input(band):
    with pytest.raises(ValueError):
        delay.band_spread(band)


# ---------------------------------------------------------------------------
# delay at the data swing
# ---------------------------------------------------------------------------
def test_data_delays_add_the_interpolated_excess():
    small = np.linspace(40.0, 80.0, 64)
    result = delay.data_delays(small, [0, 32, 63], [2.0, 4.0, 10.0])
    assert result[0] == pytest.approx(42.0)
    assert result[16] == pytest.approx(small[16] + 3.0)
    assert result[32] == pytest.approx(small[32] + 4.0)
    assert result[63] == pytest.approx(90.0)


def test_data_delays_keep_a_negative_excess():
    result = delay.data_delays(np.full(64, 60.0), [0, 32, 63], [-1.0, -1.0, -1.0])
    assert np.allclose(result, 59.0)


@pytest.mark.parametrize("codes, excess", [
    ([0, 32], [1.0, 2.0, 3.0]),
    ([0, 32, 62], [1.0, 2.0, 3.0]),
    ([32, 0, 63], [1.0, 2.0, 3.0]),
    ([0, 32, 63], [1.0, np.nan, 3.0]),
    ([0], [1.0]),
])
def test_data_delays_reject_garbled_excess(codes, excess):
    with pytest.raises(ValueError):
        delay.data_delays(np.linspace(40.0, 80.0, 64), codes, excess)


def sine_pair(lag, period=250e-12, stop=1.5e-9, harmonic=0.0):
    time = np.linspace(0, stop, 6001)
    reference = np.sin(2 * np.pi * time / period)
    delayed = np.sin(2 * np.pi * (time - lag) / period) + harmonic * np.sin(6 * np.pi * (time - lag) / period)
    return time, reference, delayed


def test_sine_delay_of_a_known_lag():
    time, reference, delayed = sine_pair(62.5e-12)
    assert views.sine_delay(time, reference, delayed, 250e-12, 0.5e-9) == pytest.approx(62.5e-12, abs=0.05e-12)


def test_sine_delay_ignores_a_third_harmonic_and_follows_the_order():
    time, reference, delayed = sine_pair(40e-12, harmonic=0.3)
    assert views.sine_delay(time, reference, delayed, 250e-12, 0.5e-9) == pytest.approx(40e-12, abs=0.05e-12)
    assert views.sine_delay(time, delayed, reference, 250e-12, 0.5e-9) == pytest.approx(210e-12, abs=0.05e-12)


@pytest.mark.parametrize("case", ["short", "flat", "nan", "backwards"])
def test_sine_delay_rejects_garbled_input(case):
    time, reference, delayed = sine_pair(40e-12)
    start = 0.5e-9
    if case == "short":
        start = 1.4e-9
    elif case == "flat":
        delayed = np.zeros_like(delayed)
    elif case == "nan":
        delayed[100] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        views.sine_delay(time, reference, delayed, 250e-12, start)


# ---------------------------------------------------------------------------
# review figures
# ---------------------------------------------------------------------------
def test_step_ratio_of_a_known_table():
    assert dcell_review.step_ratio([50.0, 51.0, 53.0, 54.0]) == pytest.approx(1.5)
    assert dcell_review.step_ratio([50.0, 52.0, 53.0, 54.0]) == pytest.approx(1.5)


def test_step_ratio_of_equal_steps_is_one():
    assert dcell_review.step_ratio(np.linspace(45.0, 85.0, 64)) == pytest.approx(1.0)


@pytest.mark.parametrize("table", [[], [50.0], [54.0, 52.0, 50.0], [50.0, np.nan, 52.0]])
def test_step_ratio_rejects_garbled_input(table):
    with pytest.raises(ValueError):
        dcell_review.step_ratio(table)


def test_nearest_codes_picks_the_closest_code():
    table = np.linspace(45.0, 85.0, 64)
    codes = dcell_review.nearest_codes(table)
    assert codes == [int(round((t - 45.0) / (40.0 / 63))) for t in (50.0, 62.5, 75.0)]


def test_nearest_codes_rejects_a_target_outside_the_range():
    with pytest.raises(ValueError):
        dcell_review.nearest_codes(np.linspace(55.0, 85.0, 64))


# ---------------------------------------------------------------------------
# line data from ngspice
# ---------------------------------------------------------------------------
def write_line(folder, code, response):
    din = np.ones_like(FREQ, dtype=complex)
    columns = [FREQ, din.real, FREQ, din.imag, FREQ, response.real, FREQ, response.imag]
    np.savetxt(folder / f"code{code:02d}.txt", np.column_stack(columns))


def test_measure_line_divides_by_the_cell_count(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12) * 10 ** (-2 * 4 / 20))
    band, gain_dc, gain_8 = views.measure_line(tmp_path, [0])
    assert band[0] == pytest.approx([62.5, 62.5, 62.5], abs=1e-6)
    assert gain_dc[0] == pytest.approx(-2.0)
    assert gain_8[0] == pytest.approx(-2.0)


def test_measure_line_rejects_an_implausible_gain(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12) * 1e-9)
    with pytest.raises(Exception):
        views.measure_line(tmp_path, [0])


def test_measure_line_rejects_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        views.measure_line(tmp_path, [5])


def test_measure_line_rejects_a_gain_step_between_codes(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12))
    write_line(tmp_path, 1, pure_delay(250e-12) * 10 ** (-8 / 20))
    with pytest.raises(Exception):
        views.measure_line(tmp_path, [0, 1])


def test_measure_line_rejects_a_second_solution_at_some_codes(tmp_path):
    gains = [0.99, 0.99, 0.64, 0.99]
    for code, gain in enumerate(gains):
        write_line(tmp_path, code, pure_delay(250e-12) * 10 ** (4 * gain / 20))
    with pytest.raises(Exception):
        views.measure_line(tmp_path, [0, 1, 2, 3])


def test_gain_step_check_follows_a_smooth_trend_and_finds_a_step_in_either_order():
    codes = np.arange(8)
    smooth = 0.02 + 0.004 * codes
    assert views.gain_step_check(codes, smooth) == pytest.approx(smooth)
    for index in (1, 6):
        stepped = smooth.copy()
        stepped[index] -= 0.35
        with pytest.raises(spice.SimulationError):
            views.gain_step_check(codes, stepped)
    with pytest.raises(spice.SimulationError):
        views.gain_step_check(codes, smooth[:-1])
    with pytest.raises(spice.SimulationError):
        views.gain_step_check(codes, np.where(codes == 3, np.nan, smooth))


def test_measure_line_accepts_the_spread_of_one_solution(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12) * 10 ** (4 * 0.986 / 20))
    write_line(tmp_path, 1, pure_delay(250e-12) * 10 ** (4 * 0.993 / 20))
    band, gain_dc, _ = views.measure_line(tmp_path, [0, 1])
    assert gain_dc == pytest.approx([0.986, 0.993], abs=1e-6)


def write_operating_point(path, code, vdd=0.7, current=-6e-3):
    levels = views.expected_lines(code)
    names = ["vdd", "i(vdd)", *(f"v({net})" for net in levels)]
    values = [vdd, current, *(level * vdd for level in levels.values())]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def _fake_sweeps(monkeypatch, folder, fast_gains, plain_gains, fast_current=-6e-3):
    decks = []

    def run(text, name, run_folder):
        decks.append(text)
        fast = "gminfactor" in text
        gains = fast_gains if fast else plain_gains
        write_operating_point(folder / "code_first_op.txt", 0, current=fast_current if fast else -6e-3)
        for code, gain in enumerate(gains):
            write_line(folder, code, pure_delay(250e-12) * 10 ** (4 * gain / 20))
            write_operating_point(folder / f"code{code:02d}_op.txt", code)
            (folder / f"code{code:02d}_nodes.txt").write_text("".join(f"x1.n{node} = 0.3\n" for node in range(12)))
        return "freda_run_complete"

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views.spice, "run", run)
    monkeypatch.setattr(views, "line_deck", lambda *args, options=(), **kw: "* line\n" + "\n".join(options))
    return decks


def test_line_sweep_keeps_the_fast_sweep_when_it_holds(tmp_path, monkeypatch):
    decks = _fake_sweeps(monkeypatch, tmp_path, [0.98, 0.99, 0.99, 0.99], [0.5, 0.5, 0.5, 0.5])
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, [0, 1, 2, 3], {}, "line")
    assert len(decks) == 4 and gain_dc == pytest.approx([0.98, 0.99, 0.99, 0.99])


def test_line_sweep_runs_again_when_a_code_found_the_second_solution(tmp_path, monkeypatch):
    decks = _fake_sweeps(monkeypatch, tmp_path, [0.99, 0.99, 0.64, 0.99], [0.99, 0.99, 0.99, 0.98])
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, [0, 1, 2, 3], {}, "line")
    assert len(decks) == 5 and "gminfactor" not in decks[4]
    assert gain_dc == pytest.approx([0.99, 0.99, 0.99, 0.98])


def test_line_sweep_runs_again_when_the_first_operating_point_is_non_physical(tmp_path, monkeypatch):
    decks = _fake_sweeps(monkeypatch, tmp_path, [0.99] * 4, [0.98] * 4, fast_current=-2.9e26)
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, [0, 1, 2, 3], {}, "line")
    assert len(decks) == 5 and "gminfactor" not in decks[4]
    assert gain_dc == pytest.approx([0.98] * 4)


def test_line_sweep_fails_when_both_sequences_show_a_step(tmp_path, monkeypatch):
    _fake_sweeps(monkeypatch, tmp_path, [0.99, 0.64, 0.99, 0.99], [0.99, 0.99, 0.64, 0.99])
    with pytest.raises(spice.SimulationError):
        views.line_sweep("h", "n", tmp_path, [0, 1, 2, 3], {}, "line")


# ---------------------------------------------------------------------------
# line netlist
# ---------------------------------------------------------------------------
def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_line_has_one_decoder_wired_to_every_cell():
    netlist = ROOT / "build" / "xschem" / "dcell.spice"
    lines = [line.split() for line in views.line_cells(netlist.read_text(), 0.4)]
    decoders = [fields for fields in lines if fields[-1] == "dcode"]
    cells = [fields for fields in lines if fields[-1] == "dcell"]
    assert len(decoders) == 1 and len(cells) == views.CELLS

    decoder_ports = subckt_ports(ROOT / "build" / "xschem" / "dcode.spice", "dcode")
    cell_ports = subckt_ports(netlist, "dcell")
    thermometer = [f"t{line}" for line in range(1, 8)]
    assert decoder_ports == ["k3", "k4", "k5", *thermometer, "vdd", "vss"]
    assert cell_ports[4:14] == ["k0", "k1", "k2", *thermometer]
    driven = dict(zip(decoder_ports, decoders[0][1:-1]))
    for fields in cells:
        taken = dict(zip(cell_ports, fields[1:-1]))
        assert [taken[line] for line in thermometer] == [driven[line] for line in thermometer]
        assert [taken[f"k{bit}"] for bit in range(3)] == ["k0", "k1", "k2"]
    assert [driven[f"k{bit}"] for bit in range(3, 6)] == ["k3", "k4", "k5"]


def test_every_line_node_carries_one_tap_and_the_line_ends_in_the_last():
    netlist = ROOT / "build" / "xschem" / "dcell.spice"
    lines = [line.split() for line in views.line_cells(netlist.read_text(), 0.4)]
    tap_ports = subckt_ports(ROOT / "build" / "xschem" / "tap.spice", "tap")
    taps = [dict(zip(tap_ports, fields[1:-1])) for fields in lines if fields[-1] == "tap"]
    nodes = [f"i{cell}" for cell in range(1, views.CELLS + 1)] + ["l"]
    assert [(tap["inp"], tap["inn"]) for tap in taps] == [(f"{node}p", f"{node}n") for node in nodes]
    assert [tap["ibias"] for tap in taps] == [f"t_{name}" for name in views.TAP_BIASES]
    assert all(tap["vdd"] == "vdt" and (tap["outp"], tap["outn"]) == ("sump", "sumn") for tap in taps)
    magnitudes = [[tap[f"m{bit}"] for bit in range(4)] for tap in taps]
    assert magnitudes[views.MAIN_TAP] == ["vdt"] * 4
    assert all(magnitude == ["0"] * 4 for index, magnitude in enumerate(magnitudes) if index != views.MAIN_TAP)
    # the last node drives nothing but its tap and its wire
    loads = [fields for fields in lines if "lp" in fields[1:-1] or "ln" in fields[1:-1]]
    assert sorted(fields[-1] for fields in loads if fields[0][0] == "x") == ["dcell", "tap"]
    assert sorted(fields[0][0] for fields in loads) == ["c", "c", "x", "x"]
    assert [fields[-1] for fields in lines if fields[-1] in ("tia", "dcell")].count("tia") == 1


def test_taken_bias_outputs_lose_their_diode_stand_in():
    lines = views.output_loads(48, taken=views.TAP_BIASES)
    diodes = [line.split()[0] for line in lines if line.startswith("nd_")]
    assert diodes == [f"nd_{name}" for name in views.OUTPUTS if name not in views.TAP_BIASES]
    assert all(f"vm_{name} o_{name} t_{name} 0" in lines for name in views.OUTPUTS)


def test_code_tied_to_the_rails_and_refused_when_garbled():
    netlist = (ROOT / "build" / "xschem" / "dcell.spice").read_text()
    lines = views.line_cells(netlist, 0.4, code="110000", tap_supply="vdd", start_values=False)
    ties = {fields[1]: fields[2] for fields in (line.split() for line in lines) if fields[0].startswith("rk")}
    assert ties == {"k0": "0", "k1": "0", "k2": "0", "k3": "0", "k4": "vdd", "k5": "vdd"}
    assert not any(line.startswith(".nodeset") for line in lines)
    for code in ("11000", "11000x"):
        with pytest.raises(ValueError):
            views.line_cells(netlist, 0.4, code=code)


def line_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                            for cell in ("bias", "dcell", "dcode", "tap", "tia")))
    return path


START = {"trip": 0.44, "node_vbp": 0.42, "node_vs": 0.09, "node_a1": 0.5, "node_a2": 0.5, "node_od": 0.43,
         "node_vfoot": 0.305, "node_vbf": 0.385, "node_iref": 0.337, "node_g1a": 0.2}


def control(deck):
    return deck.split(".control\n")[1].splitlines()


def test_line_deck_takes_the_first_operating_point_from_code_zero(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    lines = control(views.line_deck("h", line_netlist(tmp_path), [0, 1], START))
    assert "op" not in lines and lines.count("ac oct 12 7.8125e6 8e9") == 2
    first = lines.index("wrdata code_first_op.txt i(vdd) v(k0) v(k1) v(k2) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)")
    assert lines.index("setplot previous") < lines.index("print i(vdd)") < first
    assert first < lines.index("print all > code00_nodes.txt") < lines.index("wrdata code01.txt real(din) imag(din) "
                                                                             "real(dout) imag(dout)")


def test_line_deck_runs_a_first_operating_point_of_its_own_above_code_zero(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    lines = control(views.line_deck("h", line_netlist(tmp_path), [3, 9], START))
    assert lines.count("op") == 1 and lines.index("op") < lines.index("print i(vdd)") < lines.index("alter vk0 dc = 0.7")
    bare = control(views.line_deck("h", line_netlist(tmp_path), [0, 9], START, first_op=False))
    assert "op" not in bare and "print i(vdd)" not in bare and not any("first_op" in line for line in bare)


def test_line_deck_sweeps_the_given_points_an_octave(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    lines = control(views.line_deck("h", line_netlist(tmp_path), [0, 1], START, octave_points=8))
    assert lines.count("ac oct 8 7.8125e6 8e9") == 2 and not any(line.startswith("ac oct 12") for line in lines)


def test_swing_run_deck_takes_the_bench_step(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    deck = views.line_transient_deck("h", line_netlist(tmp_path), 32, 0.44, views.DATA_SWING, START)
    stepped = delay.with_step(deck, 5e-12)
    assert "tran 5e-12 1.5e-09" in stepped and "tran 2e-12" not in stepped
    assert stepped.replace("tran 5e-12 1.5e-09", "tran 2e-12 1.5e-09") == deck
    with pytest.raises(ValueError, match="no single"):
        delay.with_step(deck.replace("tran 2e-12 1.5e-09", "tran 2e-12 2e-09"), 5e-12)
    with pytest.raises(ValueError, match="no single"):
        delay.with_step(deck + deck, 5e-12)


def test_transient_starts_from_the_given_operating_point_but_the_loop_and_clock(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    netlist = line_netlist(tmp_path)
    plain = views.line_transient_deck("h", netlist, 32, 0.44, views.DATA_SWING, START)
    assert "v(x1.ap)=0.4400" in plain
    given = {"x1.ap": 0.4321, "i1p": 0.441, "xbias.vbp": 0.9, "vfoot": 0.9, "xbias.ph1": 0.9, "iref": 0.9,
             "k5": 0.9, "vdd": 0.9, "t_i_tap1": 0.9, "o_i_tap1": 0.61, "clk": 0.0}
    deck = views.line_transient_deck("h", netlist, 32, 0.44, views.DATA_SWING, START, nodeset=given)
    assert "v(x1.ap)=0.4400" not in deck and not re.search(r"=0\.9\b", deck)
    nodesets = " ".join(line for line in deck.splitlines() if line.startswith(".nodeset"))
    for node in ("x1.ap", "i1p", "o_i_tap1", "clk"):
        assert f"v({node})={given[node]:.9g}" in nodesets
    assert f"v(xbias.vbp)={START['node_vbp']:.6g}" in deck and "v(xbias.ph1)=0 " in deck
    assert deck.index(".nodeset v(x1.ap)") < deck.index(".control")
