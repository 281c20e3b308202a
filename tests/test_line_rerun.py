# ---------------------------------------------------------------------------
# test_line_rerun.py : refused codes of the line sweep run again alone
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import spice, views

FREQ = 7.8125e6 * 2 ** (np.arange(121) / 12)


def write_line(folder, code, gain_db_a_cell):
    response = np.exp(-2j * np.pi * FREQ * 250e-12) * 10 ** (views.CELLS * gain_db_a_cell / 20)
    din = np.ones_like(FREQ, dtype=complex)
    columns = [FREQ, din.real, FREQ, din.imag, FREQ, response.real, FREQ, response.imag]
    np.savetxt(folder / f"code{code:02d}.txt", np.column_stack(columns))


def write_operating_point(path, code, vdd=0.7, current=-6e-3, wrong=None):
    levels = views.expected_lines(code)
    names = ["vdd", "i(vdd)", *(f"v({net})" for net in levels)]
    values = [vdd, current, *((1 - level if net == wrong else level) * vdd for net, level in levels.items())]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def test_suspect_codes_finds_the_codes_off_the_trend_whichever_they_are(tmp_path):
    codes = list(range(8))
    smooth = 0.02 + 0.004 * np.arange(8)
    for code, gain in enumerate(smooth):
        write_line(tmp_path, code, gain)
    assert views.suspect_codes(tmp_path, codes) == []
    for first, second in ((1, 6), (6, 1)):
        stepped = smooth.copy()
        stepped[first] -= 0.35
        stepped[second] -= 0.095
        for code, gain in enumerate(stepped):
            write_line(tmp_path, code, gain)
        assert views.suspect_codes(tmp_path, codes) == sorted((first, second))


def test_suspect_codes_takes_an_implausible_gain(tmp_path):
    for code, gain in enumerate([0.9, 0.9, 7.5, 0.9]):
        write_line(tmp_path, code, gain)
    assert views.suspect_codes(tmp_path, [0, 1, 2, 3]) == [2]


def test_suspect_codes_fails_on_a_missing_or_garbled_file(tmp_path):
    for code in range(3):
        write_line(tmp_path, code, 0.9)
    with pytest.raises(Exception):
        views.suspect_codes(tmp_path, [0, 1, 2, 3])
    (tmp_path / "code03.txt").write_text("1 2 three\n")
    with pytest.raises(Exception):
        views.suspect_codes(tmp_path, [0, 1, 2, 3])


def _fake_sweeps(monkeypatch, folder, fast_gains, plain_gains):
    runs = []

    def deck(header, netlist, codes, start, options=()):
        return {"codes": list(codes), "fast": bool(options)}

    def run(text, name, run_folder):
        runs.append((name, text))
        gains = fast_gains if text["fast"] else plain_gains
        write_operating_point(folder / "code_first_op.txt", 0)
        for code in text["codes"]:
            write_line(folder, code, gains[code])
            write_operating_point(folder / f"code{code:02d}_op.txt", code)
        return "freda_run_complete"

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views, "line_deck", deck)
    monkeypatch.setattr(views.spice, "run", run)
    return runs


def test_line_sweep_runs_only_the_refused_code_again(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(16)]
    fast[0] -= 0.095
    plain = [0.90 + 0.001 * code for code in range(16)]
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, list(range(16)), {}, "line")
    assert [(name, text["codes"], text["fast"]) for name, text in runs] == [
        ("line", list(range(16)), True), ("line_again", [0], False)]
    assert gain_dc == pytest.approx(plain)


def test_line_sweep_runs_the_whole_sweep_again_when_many_codes_are_refused(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(8)]
    for code in (1, 3, 5):
        fast[code] -= 0.35
    plain = [0.90 + 0.001 * code for code in range(8)]
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, list(range(8)), {}, "line")
    assert [(name, text["fast"]) for name, text in runs] == [("line", True), ("line", False)]
    assert gain_dc == pytest.approx(plain)


def test_line_sweep_fails_when_the_own_sequence_also_shows_a_step(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(8)]
    fast[2] -= 0.35
    plain = list(fast)
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    with pytest.raises(spice.SimulationError):
        views.line_sweep("h", "n", tmp_path, list(range(8)), {}, "line")
    assert [name for name, _ in runs] == ["line", "line_again", "line"]


def test_line_sweep_runs_again_only_the_codes_whose_lines_are_off(tmp_path, monkeypatch):
    gains = [0.90 + 0.001 * code for code in range(16)]
    runs = _fake_sweeps(monkeypatch, tmp_path, gains, gains)
    fast_run = views.spice.run

    def run(text, name, run_folder):
        fast_run(text, name, run_folder)
        if text["fast"]:
            for code in (9, 12):
                write_operating_point(tmp_path / f"code{code:02d}_op.txt", code, wrong="t1")
        return "freda_run_complete"

    monkeypatch.setattr(views.spice, "run", run)
    views.line_sweep("h", "n", tmp_path, list(range(16)), {}, "line")
    assert [(name, text["codes"], text["fast"]) for name, text in runs] == [
        ("line", list(range(16)), True), ("line_again", [9, 12], False)]


def test_refused_codes_counts_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_operating_point(tmp_path / "code00_op.txt", 0)
    write_operating_point(tmp_path / "code08_op.txt", 8, wrong="t1")
    assert views.refused_codes(tmp_path, [0, 8, 9], 0.7) == [8, 9]


def test_gain_step_check_names_the_worst_code_whichever_comes_first():
    codes = np.arange(10)
    smooth = 0.02 + 0.004 * codes
    for worse, other in ((2, 7), (7, 2)):
        stepped = smooth.copy()
        stepped[worse] -= 0.35
        stepped[other] -= 0.12
        with pytest.raises(spice.SimulationError, match=f"code {worse}:"):
            views.gain_step_check(codes, stepped)
