# ---------------------------------------------------------------------------
# test_ffe.py : tap, TIA and boost measurements
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from boost import boost_db, nearest_code
from ffe import (MeasurementError, bandwidth_hz, code_levels, compression_db, group_linearity, half_swing,
                 inl_lsb, mismatched)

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
# boost_db and nearest_code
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


def test_nearest_code_in_either_order():
    assert nearest_code([50e-12, 61e-12, 63e-12, 75e-12], 62.5e-12) == 2
    assert nearest_code([75e-12, 63e-12, 61e-12, 50e-12], 62.5e-12) == 1


def test_nearest_code_raises_on_bad_input():
    for delays in (None, [], [1e-12, float("nan")]):
        with pytest.raises(MeasurementError):
            nearest_code(delays, 62.5e-12)
