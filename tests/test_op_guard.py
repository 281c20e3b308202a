# ---------------------------------------------------------------------------
# test_op_guard.py : code-line and supply check of fast operating points
# ---------------------------------------------------------------------------
import pytest

from freda import spice, views
from model import characterise

VDD = 0.665


def levels(code, scope=""):
    return {f"v({net})": level * VDD for net, level in views.expected_lines(code, scope).items()}


def write_point(path, values, current=-5.8e-3, order=None):
    names = ["vdd", "i(vdd)", *(order or values)]
    numbers = [VDD, current, *(values[name] for name in names[2:])]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{number:.10e}" for number in numbers) + "\n")
    return path


# ---------------------------------------------------------------------------
# expected levels
# ---------------------------------------------------------------------------
def test_thermometer_follows_the_upper_three_bits():
    assert views.expected_lines(0) == {"k0": 0, "k1": 0, "k2": 0, **{f"t{line}": 0 for line in range(1, 8)}}
    code_45 = views.expected_lines(45, "xffe.")
    assert [code_45[f"k{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [code_45[f"xffe.t{line}"] for line in range(1, 8)] == [1, 1, 1, 1, 1, 0, 0]
    assert [views.expected_lines(code)["t1"] for code in (7, 8)] == [0, 1]
    assert all(views.expected_lines(63)[f"t{line}"] for line in range(1, 8))
    with pytest.raises(spice.SimulationError):
        views.expected_lines(64)


# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------
def test_good_levels_pass_and_name_the_worst_line():
    values = levels(45) | {"i(vdd)": -5.8e-3}
    values["v(t3)"] -= 0.02
    values["v(k1)"] += 0.005
    assert views.operating_point_check(values, views.expected_lines(45), VDD) == ("t3", pytest.approx(0.02))


def test_one_line_off_fails():
    for net, shift in (("t1", -0.07), ("t5", +0.08), ("k2", -0.3)):
        values = levels(45) | {"i(vdd)": -5.8e-3}
        values[f"v({net})"] += shift
        with pytest.raises(spice.SimulationError, match=rf"\b{net}\b"):
            views.operating_point_check(values, views.expected_lines(45), VDD)


def test_the_code_s_own_sense_is_held():
    values = levels(0) | {"i(vdd)": -5.8e-3}
    with pytest.raises(spice.SimulationError, match="t1 at 0 V"):
        views.operating_point_check(values, views.expected_lines(8), VDD)


@pytest.mark.parametrize("current", [-2.9e26, 2.9e26, 0.2, 0.0, float("nan"), float("inf")])
def test_a_non_physical_supply_current_fails(current):
    values = levels(0) | {"i(vdd)": current}
    with pytest.raises(spice.SimulationError, match="supply current"):
        views.operating_point_check(values, views.expected_lines(0), VDD)


def test_the_worst_line_is_found_in_either_order(tmp_path):
    values = levels(20)
    values["v(t2)"] -= 0.05
    values["v(t6)"] += 0.03
    names = list(values)
    for order in (names, names[::-1]):
        path = write_point(tmp_path / "point.txt", values, order=order)
        assert views.code_operating_point(path, 20, VDD) == ("t2", pytest.approx(0.05))
    values["v(t6)"] += 0.06
    for order in (names, names[::-1]):
        path = write_point(tmp_path / "point.txt", values, order=order)
        with pytest.raises(spice.SimulationError, match="t6"):
            views.code_operating_point(path, 20, VDD)


# ---------------------------------------------------------------------------
# file
# ---------------------------------------------------------------------------
def test_the_first_point_of_the_failed_run_is_refused(tmp_path):
    values = levels(0)
    values["v(t1)"] = -1.704e17
    path = write_point(tmp_path / "code_first_op.txt", values, current=2.8711e26)
    with pytest.raises(spice.SimulationError, match="code 0: supply current"):
        views.code_operating_point(path, 0, VDD)


def test_a_missing_or_garbled_column_fails(tmp_path):
    values = levels(9)
    good = write_point(tmp_path / "good.txt", values)
    assert views.code_operating_point(good, 9, VDD)[1] == pytest.approx(0.0)

    missing = dict(values)
    del missing["v(t4)"]
    with pytest.raises(spice.SimulationError, match=r"no column v\(t4\)"):
        views.code_operating_point(write_point(tmp_path / "missing.txt", missing), 9, VDD)

    garbled = good.read_text().replace("6.6500000000e-01 ", "6.65e-01x ", 2)
    (tmp_path / "garbled.txt").write_text(garbled)
    with pytest.raises(spice.SimulationError, match="not a number"):
        views.code_operating_point(tmp_path / "garbled.txt", 9, VDD)

    (tmp_path / "short.txt").write_text(good.read_text().splitlines()[0] + "\n")
    with pytest.raises(spice.SimulationError):
        views.code_operating_point(tmp_path / "short.txt", 9, VDD)
    with pytest.raises(spice.SimulationError, match="not written"):
        views.code_operating_point(tmp_path / "absent.txt", 9, VDD)


def test_deck_lines_write_names_then_restore_plain_wrdata():
    lines = views.op_record("code05_op.txt", views.expected_lines(5))
    assert lines[0] == "set wr_vecnames" and lines[-2:] == ["unset wr_vecnames", "unset wr_singlescale"]
    assert lines[2].split()[1:4] == ["code05_op.txt", "i(vdd)", "v(k0)"]


# ---------------------------------------------------------------------------
# model decks
# ---------------------------------------------------------------------------
def test_fast_first_runs_again_when_a_point_is_refused(tmp_path, monkeypatch):
    runs = [("rep_c00", 0), ("rep_c16", 16)]
    options_run = []

    def run_ac(text, name, folder):
        fast = bool(options_run[-1])
        write_point(tmp_path / "rep_c00_first_op.txt", levels(0, "xrep."), current=2.9e26 if fast else -1e-3)
        for name, code in runs:
            write_point(tmp_path / f"{name}_op.txt", levels(code, "xrep."))
        return ""

    def deck(options):
        options_run.append(options)
        return ""

    monkeypatch.setattr(characterise, "run_ac", run_ac)
    points = characterise.deck_points(runs)
    assert points == [("rep_c00_first_op.txt", 0), ("rep_c00_op.txt", 0), ("rep_c16_op.txt", 16)]
    _, value = characterise.fast_first(deck, "replica", tmp_path, lambda: 3, points, VDD, "xrep.")
    assert value == 3 and options_run == [characterise.FAST_OP, ()]
