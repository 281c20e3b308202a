# ---------------------------------------------------------------------------
# test_ffe.py : tap, TIA and boost measurements
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from boost import bisect_code, boost_db, search_runs
from ffe import (MeasurementError, bandwidth_hz, code_levels, compression_db, group_linearity, half_swing,
                 inl_lsb, mismatched, slicer_lines)

CODES = np.arange(-15, 16)


# ---------------------------------------------------------------------------
# inl_lsb
# ---------------------------------------------------------------------------
def test_inl_of_a_straight_line_is_zero():
    assert inl_lsb(CODES, 0.1 * CODES + 0.02) == pytest.approx(0.0, abs=1e-12)


def test_inl_finds_one_bent_code_in_lsb():
    gains = 0.1 * CODES
    gains[CODES == 7] += 0.03
    assert inl_lsb(CODES, gains) == pytest.approx(0.3, rel=1e-9)


def test_inl_is_the_worst_of_unequal_errors_in_either_order():
    gains = 0.1 * CODES
    gains[CODES == -4] += 0.02
    gains[CODES == 9] -= 0.07
    assert inl_lsb(CODES, gains) == pytest.approx(0.7, rel=1e-9)
    swapped = 0.1 * CODES
    swapped[CODES == -4] -= 0.07
    swapped[CODES == 9] += 0.02
    assert inl_lsb(CODES, swapped) == pytest.approx(0.7, rel=1e-9)


def test_inl_counts_both_zero_codes():
    codes = np.concatenate([np.arange(-15, 1), np.arange(0, 16)])
    gains = 0.1 * codes
    gains[15] += 0.04
    assert inl_lsb(codes, gains) == pytest.approx(0.4, rel=1e-9)


def test_inl_raises_on_a_swapped_sign():
    with pytest.raises(MeasurementError):
        inl_lsb(CODES, -0.1 * CODES)


@pytest.mark.parametrize("codes, gains", [
    (None, [1, 2, 3]),
    ([1, 2, 3], None),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, float("nan"), 3]),
    ([1, 2, 3], ["a", "b", "c"]),
    ([2, 2, 2], [1, 2, 3]),
])
def test_inl_raises_on_bad_input(codes, gains):
    with pytest.raises(MeasurementError):
        inl_lsb(codes, gains)


# ---------------------------------------------------------------------------
# bandwidth_hz
# ---------------------------------------------------------------------------
def first_order(freq, pole_hz):
    return 1.0 / np.abs(1 + 1j * freq / pole_hz)


def test_bandwidth_of_a_single_pole():
    freq = np.logspace(7, 11, 801)
    assert bandwidth_hz(freq, 1500 * first_order(freq, 12e9)) == pytest.approx(12e9, rel=0.01)


def test_bandwidth_takes_the_first_fall_after_peaking():
    freq = np.logspace(7, 11, 801)
    magnitude = first_order(freq, 5e9) * (1 + 2 * np.exp(-((np.log10(freq) - 10.3) / 0.05) ** 2))
    assert bandwidth_hz(freq, magnitude) == pytest.approx(5e9, rel=0.01)


def test_bandwidth_raises_when_the_sweep_ends_first():
    freq = np.logspace(7, 9, 201)
    with pytest.raises(MeasurementError):
        bandwidth_hz(freq, first_order(freq, 12e9))


@pytest.mark.parametrize("freq, magnitude", [
    (None, [1.0, 0.5]),
    ([1e9, 2e9], None),
    ([2e9, 1e9], [1.0, 0.5]),
    ([1e9, 2e9], [1.0, -0.5]),
    ([1e9, 2e9, 3e9], [1.0, 0.5]),
])
def test_bandwidth_raises_on_bad_input(freq, magnitude):
    with pytest.raises(MeasurementError):
        bandwidth_hz(freq, magnitude)


# ---------------------------------------------------------------------------
# group_linearity and mismatched
# ---------------------------------------------------------------------------
def test_group_linearity_of_ideal_groups():
    inl, dnl = group_linearity(0.0, [0.1, 0.2, 0.4, 0.8], [-0.1, -0.2, -0.4, -0.8])
    assert inl == pytest.approx(0.0, abs=1e-12)
    assert dnl == pytest.approx(0.0, abs=1e-12)


def test_group_linearity_sees_a_short_msb_of_either_sign():
    # the 8-unit group one unit short moves codes 8..15 down by 1 LSB of the ideal
    inl, dnl = group_linearity(0.0, [0.1, 0.2, 0.4, 0.7], [-0.1, -0.2, -0.4, -0.8])
    assert dnl > 0.9
    assert inl > 0.4
    flipped = group_linearity(0.0, [0.1, 0.2, 0.4, 0.8], [-0.1, -0.2, -0.4, -0.7])
    assert flipped == pytest.approx((inl, dnl), rel=1e-9)


@pytest.mark.parametrize("positive, negative", [(None, [-1, -2, -4, -8]), ([1, 2, 4], [-1, -2, -4, -8]),
                                                ([1, 2, 4, float("nan")], [-1, -2, -4, -8])])
def test_group_linearity_raises_on_bad_input(positive, negative):
    with pytest.raises(MeasurementError):
        group_linearity(0.0, positive, negative)


SUBCKT = """.subckt tap inp inn vdd vss
NM1 a inp vss vss nmos_lvt l=20n nfin=1
NM2 a inp vdd vdd pmos_lvt l=20n nfin=16
C1 a vss {0.15f*cscale} m=1
.ends"""


def test_mismatched_shifts_every_device_by_its_fins():
    rng = np.random.default_rng(5)
    text = mismatched(SUBCKT, "tap_sample", rng)
    assert text.startswith(".subckt tap_sample ")
    shifts = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    reference = np.random.default_rng(5).normal(0, 0.012, 2) / np.sqrt([1, 16])
    assert shifts == pytest.approx(reference, abs=1e-6)
    assert "C1 a vss {0.15f*cscale} m=1\n" in text


def test_mismatched_raises_without_devices():
    with pytest.raises(MeasurementError):
        mismatched(".subckt empty a\n.ends", "x", np.random.default_rng(1))
    with pytest.raises(MeasurementError):
        mismatched("", "x", np.random.default_rng(1))


# ---------------------------------------------------------------------------
# compression_db
# ---------------------------------------------------------------------------
PHASE = np.linspace(0, 4 * np.pi, 400)


def test_half_swing_of_an_offset_sine():
    assert half_swing(0.3 + 0.15 * np.sin(PHASE)) == pytest.approx(0.15, rel=1e-4)


def test_compression_of_a_known_squeeze():
    small_in, large_in = 0.01 * np.sin(PHASE), 0.15 * np.sin(PHASE)
    small_out, large_out = 1.5 * small_in, 0.75 * large_in
    assert compression_db(small_in, small_out, large_in, large_out) == pytest.approx(-6.02, abs=0.01)
    assert compression_db(large_in, large_out, small_in, small_out) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("waves", [
    (None, PHASE, PHASE, PHASE),
    (PHASE, [1.0], PHASE, PHASE),
    (PHASE, PHASE, np.zeros(10), PHASE),
    (PHASE, PHASE, PHASE, np.full(10, np.nan)),
])
def test_compression_raises_on_bad_input(waves):
    with pytest.raises(MeasurementError):
        compression_db(*waves)


# ---------------------------------------------------------------------------
# code_levels
# ---------------------------------------------------------------------------
def test_code_levels_sign_and_bits():
    assert code_levels(11) == [0, 1, 1, 0, 1]
    assert code_levels(-11) == [1, 1, 1, 0, 1]
    assert code_levels(0, negative=True) == [1, 0, 0, 0, 0]
    assert code_levels(0) == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("code, negative", [(16, None), (-16, None), (2.0, None), (True, None), (3, True)])
def test_code_levels_raises_on_bad_code(code, negative):
    with pytest.raises(MeasurementError):
        code_levels(code, negative)


# ---------------------------------------------------------------------------
# boost_db
# ---------------------------------------------------------------------------
def test_boost_of_a_known_zero():
    freq = np.logspace(7, 10, 301)
    magnitude = np.abs(1 + 1j * freq / 2e9)
    expected = 20 * np.log10(np.abs(1 + 1j * 8e9 / 2e9) / np.abs(1 + 1j * 1e7 / 2e9))
    assert boost_db(freq, magnitude, 1e7, 8e9) == pytest.approx(expected, abs=0.01)
    assert boost_db(freq, 1 / magnitude, 1e7, 8e9) == pytest.approx(-expected, abs=0.01)


@pytest.mark.parametrize("freq, magnitude, low, high", [
    (None, [1.0, 2.0], 1e7, 8e9),
    ([1e7, 1e10], None, 1e7, 8e9),
    ([1e7, 1e9], [1.0, 2.0], 1e7, 8e9),
    ([1e7, 1e10], [1.0, 0.0], 1e7, 8e9),
    ([1e7, 1e10], [1.0, float("inf")], 1e7, 8e9),
])
def test_boost_raises_on_bad_input(freq, magnitude, low, high):
    with pytest.raises(MeasurementError):
        boost_db(freq, magnitude, low, high)


# ---------------------------------------------------------------------------
# bisect_code
# ---------------------------------------------------------------------------
class Line:
    """Delay table of a line, counting the codes asked for."""

    def __init__(self, delays):
        self.delays = list(delays)
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.delays[code]


RISING = [37.5e-12 + 0.63e-12 * code for code in range(64)]


def test_bisection_finds_the_nearest_code_within_its_count():
    line = Line(RISING)
    code, delays = bisect_code(line, 62.5e-12, 0, 63)
    expected = min(range(64), key=lambda k: abs(RISING[k] - 62.5e-12))
    assert code == expected == 40
    assert len(line.asked) == len(set(line.asked)) == len(delays) <= search_runs(0, 63) == 8


def test_bisection_picks_the_nearer_side_of_the_bracket():
    below = Line([50e-12, 55e-12, 62.0e-12, 64.0e-12, 70e-12])
    assert bisect_code(below, 62.5e-12, 0, 4)[0] == 2
    above = Line([50e-12, 55e-12, 61.0e-12, 62.9e-12, 70e-12])
    assert bisect_code(above, 62.5e-12, 0, 4)[0] == 3


def test_bisection_takes_an_end_code_that_lands_on_the_target():
    assert bisect_code(Line(RISING), RISING[0], 0, 63)[0] == 0
    assert bisect_code(Line(RISING), RISING[63], 0, 63)[0] == 63


@pytest.mark.parametrize("target", [30e-12, 90e-12])
def test_bisection_that_cannot_bracket_raises(target):
    with pytest.raises(MeasurementError, match="cannot bracket"):
        bisect_code(Line(RISING), target, 0, 63)


def test_bisection_raises_on_a_falling_line():
    with pytest.raises(MeasurementError, match="falls"):
        bisect_code(Line(RISING[::-1]), 62.5e-12, 0, 63)


def test_bisection_raises_where_a_code_leaves_its_bracket():
    bent = list(RISING)
    bent[31] = 80e-12
    with pytest.raises(MeasurementError, match="outside its bracket"):
        bisect_code(Line(bent), 62.5e-12, 0, 63)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_bisection_raises_on_a_delay_that_is_not_finite(value):
    broken = list(RISING)
    broken[31] = value
    with pytest.raises(MeasurementError):
        bisect_code(Line(broken), 62.5e-12, 0, 63)


@pytest.mark.parametrize("low, high, target", [(5, 5, 62.5e-12), (6, 2, 62.5e-12), (0.0, 63, 62.5e-12),
                                               (0, 63, float("nan"))])
def test_bisection_raises_on_a_bad_range(low, high, target):
    with pytest.raises(MeasurementError):
        bisect_code(Line(RISING), target, low, high)


def test_search_runs_counts_the_ends_and_each_halving():
    assert [search_runs(0, high) for high in (1, 2, 3, 4, 63, 64)] == [2, 3, 4, 4, 8, 8]


# ---------------------------------------------------------------------------
# slicer loads
# ---------------------------------------------------------------------------
def test_slicers_hang_on_the_tia_with_one_phase_sampling():
    lines = slicer_lines("outp", "outn")
    slicers = [line.split() for line in lines if line.split()[-1:] == ["slicer"]]
    assert len(slicers) == 4
    ammeters = {fields[0]: fields[1:4] for fields in (line.split() for line in lines) if fields[0].startswith("vin")}
    for fields in slicers:
        name = fields[0][1:]
        assert fields[1:3] == [f"{name}p", f"{name}n"]
        assert ammeters[f"vin{name}p"] == ["outp", f"{name}p", "0"]
        assert ammeters[f"vin{name}n"] == ["outn", f"{name}n", "0"]
    clocks = {fields[0]: fields[3] for fields in slicers}
    assert clocks == {"xdeven": "ck0", "xeeven": "ck0", "xdodd": "ck180", "xeodd": "ck180"}
    thresholds = {fields[0]: fields[6:8] for fields in slicers}
    assert thresholds["xdeven"] == thresholds["xdodd"] == ["0", "0"]
    assert thresholds["xeeven"] == thresholds["xeodd"] == ["thp", "thn"]
    assert "vck0 ckideal0 0 {1*vdd}" in lines and "vck180 ckideal180 0 {0*vdd}" in lines
    assert not any(line.startswith("c") and "outp" in line.split()[1:3] for line in lines)
