# ---------------------------------------------------------------------------
# test_ctle.py : CTLE bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import ctle


def square(high, low, period=ctle.PERIOD, start=0.0, overshoot=0.0, points=4000):
    """One period starting high, with a decaying overshoot after each edge."""
    time = np.linspace(start, start + period, points)
    phase = (time - start) % period
    level = np.where(phase < period / 2, high, low)
    since = np.where(phase < period / 2, phase, phase - period / 2)
    step = np.where(phase < period / 2, high - low, low - high)
    return time, level + overshoot * step * np.exp(-since / 50e-12)


# ---------------------------------------------------------------------------
# settled_swing
# ---------------------------------------------------------------------------
def test_settled_swing_ignores_overshoot():
    time, signal = square(0.35, 0.05, start=8e-9, overshoot=0.5)
    assert ctle.settled_swing(time, signal, 8e-9) == pytest.approx(0.30, abs=1e-4)


def test_settled_swing_keeps_the_sign_of_an_inverted_output():
    time, signal = square(0.05, 0.35, start=8e-9)
    assert ctle.settled_swing(time, signal, 8e-9) == pytest.approx(-0.30, abs=1e-4)


def test_settled_swing_rejects_a_window_outside_the_waveform():
    time, signal = square(0.35, 0.05)
    with pytest.raises(ValueError):
        ctle.settled_swing(time, signal, 40e-9)


def test_settled_swing_rejects_garbled_input():
    time, signal = square(0.35, 0.05)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        ctle.settled_swing(time, signal, 0.0)
    with pytest.raises(ValueError):
        ctle.settled_swing(time, signal[:-1], 0.0)


# ---------------------------------------------------------------------------
# compression_point
# ---------------------------------------------------------------------------
AMPLITUDES  = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
COMPRESSION = np.array([0.0, -0.2, -0.6, -1.4, -2.0])


def swings(gain_db=-7.0):
    return AMPLITUDES * 10 ** ((gain_db + COMPRESSION) / 20)


def test_compression_point_interpolates():
    assert ctle.compression_point(AMPLITUDES, swings()) == pytest.approx(0.6, abs=1e-9)


def test_compression_point_takes_either_order():
    assert ctle.compression_point(AMPLITUDES[::-1], swings()[::-1]) == pytest.approx(0.6, abs=1e-9)


def test_compression_point_first_crossing_wins():
    # gain recovers after the first crossing; the first one must be reported
    compression = np.array([0.0, -1.5, -0.2, -3.0])
    amplitude = np.array([0.1, 0.3, 0.5, 0.7])
    swing = amplitude * 10 ** (compression / 20)
    assert ctle.compression_point(amplitude, swing) == pytest.approx(0.1 + 0.2 / 1.5, abs=1e-9)


def test_compression_point_none_when_linear():
    assert ctle.compression_point(AMPLITUDES, AMPLITUDES * 0.45) is None


def test_compression_point_rejects_bad_input():
    with pytest.raises(ValueError):
        ctle.compression_point(AMPLITUDES, -swings())
    with pytest.raises(ValueError):
        ctle.compression_point(AMPLITUDES[:-1], swings())
    with pytest.raises(ValueError):
        ctle.compression_point(AMPLITUDES, np.array([0.1, np.nan, 0.2, 0.3, 0.4]))
    with pytest.raises(ValueError):
        ctle.compression_point([], [])


# ---------------------------------------------------------------------------
# least_margin
# ---------------------------------------------------------------------------
def test_least_margin_finds_the_worst_device_in_either_order():
    vds = {"nm1": np.array([0.30, 0.20]), "nm4": np.array([0.15, 0.12])}
    vdsat = {"nm1": np.array([0.10, 0.10]), "nm4": np.array([0.09, 0.10])}
    assert ctle.least_margin(vds, vdsat) == (pytest.approx(0.02), "nm4")
    reversed_vds = dict(reversed(list(vds.items())))
    assert ctle.least_margin(reversed_vds, vdsat) == (pytest.approx(0.02), "nm4")
    vds["nm1"] = np.array([0.05, 0.30])
    assert ctle.least_margin(vds, vdsat) == (pytest.approx(-0.05), "nm1")


def test_least_margin_rejects_missing_devices():
    with pytest.raises(ValueError):
        ctle.least_margin({"nm1": [0.3]}, {"nm2": [0.1]})
    with pytest.raises(ValueError):
        ctle.least_margin({"nm1": []}, {"nm1": []})
    with pytest.raises(ValueError):
        ctle.least_margin({}, {})


# ---------------------------------------------------------------------------
# response_at and pole_frequency
# ---------------------------------------------------------------------------
def test_pole_of_a_single_pole_impedance():
    freq = np.logspace(6, 11, 2001)
    impedance = 440 / (1 + 1j * freq / 20e9)
    assert ctle.pole_frequency(freq, impedance) == pytest.approx(20e9, rel=0.005)


def test_pole_missing_within_the_sweep_raises():
    freq = np.logspace(6, 9, 301)
    with pytest.raises(ValueError):
        ctle.pole_frequency(freq, 440 / (1 + 1j * freq / 20e9))


def test_response_at_a_zero_and_a_pole():
    freq = np.logspace(6, 11, 2001)
    gain = 0.447 * (1 + 1j * freq / 2e9) / (1 + 1j * freq / 40e9)
    expected = 20 * np.log10(abs(0.447 * (1 + 4j) / (1 + 0.2j)))
    assert ctle.response_at(freq, gain, 8e9) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError):
        ctle.response_at(freq, gain, 200e9)
