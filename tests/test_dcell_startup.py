# ---------------------------------------------------------------------------
# test_dcell_startup.py : power-up bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import dcell_startup as startup
from freda import spice

STATIC, STEPS = startup.windows()
TIME = np.concatenate((np.linspace(0, STATIC[0] - 4e-9, 101)[:-1], np.linspace(STATIC[0] - 4e-9, STEPS[1][1], 4001)))
CELLS = 4


def step_input(amplitude=0.01):
    """+AMPLITUDE in the first step window and -AMPLITUDE in the second, zero before, with 20 ps edges."""
    first, second = STEPS[0][0] - startup.SETTLE_STEP, STEPS[1][0] - startup.SETTLE_STEP
    return np.interp(TIME, [0, first, first + 20e-12, second, second + 20e-12, 1],
                     [0, 0, amplitude, amplitude, -amplitude, -amplitude])


def line_waves(section_gains, offsets=None):
    """Differential waveforms of a line whose second-order sections have SECTION_GAINS (two a cell) and
    whose first-order stages pass the signal at unity, with static OFFSETS (node name: volts) added."""
    signal = step_input()
    waves = {"i1": signal.copy()}
    for cell in range(1, CELLS + 1):
        waves[f"{cell}.b"] = signal.copy()
        waves[f"{cell}.x1"] = -signal * section_gains[2 * cell - 2]
        waves[f"{cell}.y1"] = signal * section_gains[2 * cell - 2]
        signal = waves[f"{cell}.y1"]
        waves[f"{cell}.x2"] = -signal * section_gains[2 * cell - 1]
        signal = signal * section_gains[2 * cell - 1]
        waves[f"i{cell + 1}"] = signal.copy()
    for name, offset in (offsets or {}).items():
        waves[name] = waves[name] + offset
    return waves


def test_unity_line_reads_zero_decibels_and_no_latch():
    cells, sections, latched = startup.line_startup(TIME, line_waves([1.0] * 8), CELLS, STATIC, STEPS)
    assert cells == pytest.approx([0.0] * 4, abs=1e-9)
    assert sections == pytest.approx([0.0] * 8, abs=1e-9)
    assert not latched.any()


@pytest.mark.parametrize("weak", [2, 5])
def test_a_section_at_half_gain_is_the_worst_wherever_it_is(weak):
    gains = [1.2] * 8
    gains[weak] = 0.5
    cells, sections, _ = startup.line_startup(TIME, line_waves(gains), CELLS, STATIC, STEPS)
    assert startup.worst(sections) == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert int(np.argmin(sections)) == weak
    assert startup.worst(cells) == pytest.approx(20 * np.log10(0.6), abs=1e-6)


def test_a_section_passing_the_step_inverted_reads_the_floor():
    gains = [1.0] * 8
    gains[3] = -1.0
    _, sections, _ = startup.line_startup(TIME, line_waves(gains), CELLS, STATIC, STEPS)
    assert sections[3] == pytest.approx(20 * np.log10(startup.GAIN_FLOOR))
    # the sections after it still see the step, inverted, and pass it at unity
    assert sections[4:] == pytest.approx([0.0] * 4, abs=1e-9)


def test_a_blocked_step_leaves_later_gains_out_and_counts_as_worst():
    gains = [1.0] * 8
    gains[1] = 0.01
    cells, sections, _ = startup.line_startup(TIME, line_waves(gains), CELLS, STATIC, STEPS)
    assert sections[1] == pytest.approx(-40.0, abs=1e-6)
    assert np.isnan(sections[2:]).all() and np.isnan(cells[1:]).all()
    assert startup.worst(sections) == -np.inf


@pytest.mark.parametrize("node, index", [("3.x1", 4), ("2.x2", 3), ("4.i5", 7)])
def test_a_latched_section_is_caught_by_its_static_differential(node, index):
    name = "i5" if node == "4.i5" else node
    for sign in (1, -1):
        waves = line_waves([1.0] * 8, {name: sign * 0.25})
        _, _, latched = startup.line_startup(TIME, waves, CELLS, STATIC, STEPS)
        assert np.flatnonzero(latched).tolist() == [index]


def test_an_offset_below_the_latch_level_is_not_latched():
    waves = line_waves([1.0] * 8, {"2.x1": 0.03, "3.y1": -0.05})
    _, _, latched = startup.line_startup(TIME, waves, CELLS, STATIC, STEPS)
    assert not latched.any()


def test_worst_picks_the_lowest_in_either_order():
    assert startup.worst([-0.2, -3.0]) == -3.0
    assert startup.worst([-3.0, -0.2]) == -3.0
    with pytest.raises(ValueError):
        startup.worst([])


def test_missing_or_garbled_waveforms_fail():
    waves = line_waves([1.0] * 8)
    missing = {name: wave for name, wave in waves.items() if name != "2.y1"}
    with pytest.raises(ValueError):
        startup.line_startup(TIME, missing, CELLS, STATIC, STEPS)
    garbled = dict(waves, **{"3.x2": np.where(TIME > STEPS[0][0], np.nan, 0.0)})
    with pytest.raises(ValueError):
        startup.line_startup(TIME, garbled, CELLS, STATIC, STEPS)
    with pytest.raises(ValueError):
        startup.line_startup(TIME, dict(waves, i1=waves["i1"][:-1]), CELLS, STATIC, STEPS)
    with pytest.raises(ValueError):
        startup.line_startup(TIME[::-1], waves, CELLS, STATIC, STEPS)


def test_a_line_without_its_input_step_fails():
    waves = line_waves([1.0] * 8)
    waves["i1"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        startup.line_startup(TIME, waves, CELLS, STATIC, STEPS)


def test_a_run_that_stops_before_the_windows_fails():
    waves = line_waves([1.0] * 8)
    short = TIME < STEPS[1][0]
    with pytest.raises(ValueError):
        startup.line_startup(TIME[short], {name: wave[short] for name, wave in waves.items()}, CELLS, STATIC, STEPS)


def test_gate_line_still_moving_fails():
    settled = np.full_like(TIME, 0.3)
    assert startup.settled_gate_line(TIME, settled, STATIC) == pytest.approx(0.3)
    ramp = 0.3 + np.interp(TIME, [0, STATIC[0] / 2, STATIC[0]], [0, 0, 0.002])
    with pytest.raises(spice.SimulationError):
        startup.settled_gate_line(TIME, ramp, STATIC)


def test_read_startup_refuses_a_file_of_wrong_width(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(spice.SimulationError):
        startup.read_startup(path)
    with pytest.raises(OSError):
        startup.read_startup(tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# skewed cell
# ---------------------------------------------------------------------------
CELL = """.subckt dcell inp inn outp outn vfoot vdd vss
NMPTAp an inp vdd vdd pmos_lvt l=20n nfin=48
NMPCX1p x1n x1p vdd vdd pmos_lvt l=20n nfin=36
NMNCX1p x1n x1p vssv vss nmos_lvt l=20n nfin=36
NMPDX1p x1p x1p vdd vdd pmos_lvt l=20n nfin=48
NMNDX1p x1p x1p vssv vss nmos_lvt l=20n nfin=48
NMNDY1p y1p y1p vssv vss nmos_lvt l=20n nfin=48
NMPCY1p y1n y1p vdd vdd pmos_lvt l=20n nfin=12
NMNDAn an an vssv vss nmos_lvt l=20n nfin=42
.ends"""


def shifts(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line}


def test_skew_strengthens_the_cross_pairs_and_weakens_the_loads_by_three_sigma():
    text = startup.skewed(CELL, "dcell_m1")
    assert text.splitlines()[0].startswith(".subckt dcell_m1 ")
    found = shifts(text)
    assert set(found) == {"NMPCX1p", "NMNCX1p", "NMPDX1p", "NMNDX1p", "NMNDY1p", "NMPCY1p"}
    assert found["NMPCX1p"] == pytest.approx(3 * 12e-3 / 6, rel=1e-5)
    assert found["NMPCY1p"] == pytest.approx(3 * 12e-3 / np.sqrt(12), rel=1e-5)
    assert found["NMPDX1p"] == pytest.approx(-3 * 12e-3 / np.sqrt(48), rel=1e-5)
    assert found["NMNDY1p"] < 0


def test_skew_refuses_a_cell_without_its_pairs():
    with pytest.raises(ValueError):
        startup.skewed(CELL.replace("NMPCX1p", "NMPTX1p").replace("NMNCX1p", "NMNTX1p")
                       .replace("NMPCY1p", "NMPTY1p"), "dcell_m1")
    with pytest.raises(ValueError):
        startup.skewed("", "dcell_m1")


def test_step_source_rises_in_time_and_holds_each_level_through_its_window():
    text = startup.step_source("vsp", "sp", 1).replace("\n+", " ")
    numbers = [float(field) for field in text.split("pwl(")[1].rstrip(")").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.max(np.diff(times[times > startup.SETTLED])) <= startup.WINDOW_STEP * 1.001
    plus = (times > STEPS[0][0]) & (times < STEPS[0][1])
    minus = (times > STEPS[1][0]) & (times <= STEPS[1][1])
    assert np.all(values[plus] == pytest.approx(startup.STEP_V / 4))
    assert np.all(values[minus] == pytest.approx(-startup.STEP_V / 4))
    assert times[-1] == pytest.approx(STEPS[1][1])
    negative = startup.step_source("vsn", "sn", -1).replace("\n+", " ")
    assert float(negative.split("pwl(")[1].split()[-1].rstrip(")")) == pytest.approx(startup.STEP_V / 4)


@pytest.mark.parametrize("step", [25e-12, 40e-12, 50e-12, 100e-12])
def test_step_source_holds_each_level_to_its_window_end_at_any_spacing(monkeypatch, step):
    monkeypatch.setattr(startup, "WINDOW_STEP", step)
    text = startup.step_source("vsp", "sp", 1).replace("\n+", " ")
    numbers = [float(field) for field in text.split("pwl(")[1].rstrip(")").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.max(np.diff(times[times > startup.SETTLED])) <= step * 1.001
    edge = startup.SETTLED + startup.WINDOW
    held = np.isclose(times, edge, rtol=0, atol=1e-15)
    assert held.sum() == 1 and values[held][0] == pytest.approx(startup.STEP_V / 4)
    after = np.flatnonzero(held)[0] + 1
    assert times[after] == pytest.approx(edge + startup.STEP_EDGE, rel=0, abs=1e-15)
    assert values[after] == pytest.approx(-startup.STEP_V / 4)


def test_window_mean_takes_the_printed_stop_time_and_no_later():
    time = np.linspace(0, 2.00004e-4, 2001)
    signal = np.where(time > 1e-4, 1.0, 0.0)
    end = startup.SETTLED + 2 * startup.WINDOW
    assert startup.window_mean(time, signal, 1.5e-4, end) == pytest.approx(1.0)
    assert startup.window_mean(time, signal, 0.5e-4, 1.5e-4) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        startup.window_mean(time, signal, 1.5e-4, time[-1] + 1e-12)
    with pytest.raises(ValueError):
        startup.window_mean(time, signal, 1.6e-4, 1.5e-4)
