# ---------------------------------------------------------------------------
# test_model_eye.py : statistical eye, wander and deterministic eye
# ---------------------------------------------------------------------------
import itertools

import numpy as np
import pytest
from scipy.special import ndtr

from freda import measure
from model import eye

MAIN = 0.100
ISI = {-1: 0.012, 1: 0.031, 2: -0.018, 3: 0.009, 4: -0.006, 6: 0.004}


def cursor_row(main=MAIN, isi=ISI):
    row = np.zeros(eye.PRE_UI + eye.POST_UI + 1)
    row[eye.PRE_UI] = main
    for offset, value in isi.items():
        row[eye.PRE_UI + offset] = value
    return row


def brute_force_ones_low(main, isi, sigma, ber):
    """Level that a '1' falls below with probability BER, over every ISI pattern in turn."""
    patterns = np.array(list(itertools.product((-1, 1), repeat=len(isi))))
    levels = main + patterns @ np.array(list(isi.values()))
    low, high = -1.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if np.mean(ndtr((middle - levels) / sigma)) > ber:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def pulse_of(main=MAIN, isi=ISI, per_ui=32):
    """A pulse that passes through the cursors at whole UIs from its peak, linear between them."""
    offsets = np.arange(-eye.PRE_UI - 2, eye.POST_UI + 2)
    values = np.array([main if k == 0 else isi.get(k, 0.0) for k in offsets])
    time = np.arange(offsets[0] * per_ui, offsets[-1] * per_ui + 1) * eye.UI / per_ui
    return time, np.interp(time, offsets * eye.UI, values)


# ---------------------------------------------------------------------------
# statistical eye
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sigma", [0.5e-3, 2e-3])
def test_eye_levels_match_brute_force(sigma):
    ones_low, zeros_high = eye.eye_levels([cursor_row()], [1.0], sigma)
    expected = brute_force_ones_low(MAIN, ISI, sigma, eye.BER)
    assert ones_low == pytest.approx(expected, abs=3 * eye.BIN_V)
    assert zeros_high == pytest.approx(-expected, abs=3 * eye.BIN_V)


def test_eye_levels_without_noise_reach_the_worst_pattern():
    ones_low, _ = eye.eye_levels([cursor_row()], [1.0], 0.0)
    assert ones_low == pytest.approx(MAIN - sum(abs(value) for value in ISI.values()), abs=3 * eye.BIN_V)


def test_eye_levels_average_over_instants():
    rows = [cursor_row(), cursor_row(main=0.05)]
    both = eye.eye_levels(rows, [0.5, 0.5], 1e-3)[0]
    alone = eye.eye_levels([cursor_row(main=0.05)], [1.0], 1e-3)[0]
    assert both == pytest.approx(alone, abs=0.5e-3)


def test_isi_distribution_is_symmetric_and_complete():
    levels, probability = eye.isi_distribution([0.01, -0.02])
    assert probability.sum() == pytest.approx(1.0)
    assert set(np.round(levels[probability > 0], 6)) == {-0.03, -0.01, 0.01, 0.03}


@pytest.mark.parametrize("ones_low, zeros_high, expected", [(0.030, -0.020, 0.030), (0.020, -0.030, 0.030)])
def test_offset_margin_takes_the_worse_side_in_either_order(ones_low, zeros_high, expected):
    assert eye.offset_margin(ones_low, zeros_high, 0.005) == pytest.approx(expected)


def test_stat_eye_counts_the_offset_twice():
    time, pulse = pulse_of()
    plain = eye.stat_eye(time, pulse, noise=1e-3, offset=0.0, jitter_ui=0.0, phases=8)
    shifted = eye.stat_eye(time, pulse, noise=1e-3, offset=5e-3, jitter_ui=0.0, phases=8)
    assert plain.margin_mv - shifted.margin_mv == pytest.approx(10.0, abs=0.2)
    assert shifted.margin_ui < plain.margin_ui


def test_stat_eye_refuses_bad_inputs():
    time, pulse = pulse_of()
    with pytest.raises(eye.EyeError):
        eye.stat_eye(time, pulse, noise=-1e-3, offset=0.0)
    broken = pulse.copy()
    broken[10] = np.nan
    with pytest.raises(eye.EyeError):
        eye.stat_eye(time, broken, noise=1e-3, offset=0.0)
    with pytest.raises(eye.EyeError):
        eye.eye_levels([cursor_row()], [0.5], 1e-3)


# ---------------------------------------------------------------------------
# wander
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [1e-6, 0.2e-6])
def test_wander_matches_closed_form(tau):
    decay = np.exp(-eye.UI / tau)
    expected = 0.2 * np.sqrt((1 - decay) / (1 + decay))
    assert eye.wander_sigma(0.2, eye.UI, [tau]) == pytest.approx(expected, rel=1e-6)


def test_two_couplings_wander_more_than_one():
    one = eye.wander_sigma(0.2, eye.UI, [1e-6])
    two = eye.wander_sigma(0.2, eye.UI, [1e-6, 1e-6])
    assert two == pytest.approx(one * np.sqrt(2.5), rel=0.01)


def test_wander_refuses_bad_inputs():
    with pytest.raises(eye.EyeError):
        eye.wander_sigma(0.2, eye.UI, [0.0])
    with pytest.raises(eye.EyeError):
        eye.wander_sigma(np.nan, eye.UI, [1e-6])


# ---------------------------------------------------------------------------
# deterministic eye
# ---------------------------------------------------------------------------
def test_deterministic_eye_of_prbs7_reaches_the_worst_pattern():
    isi = {1: 0.031, 2: -0.018, 3: 0.009}
    time, pulse = pulse_of(isi=isi)
    found = eye.deterministic_eye(time, pulse, measure.prbs7(127))
    assert found.height == pytest.approx(2 * (MAIN - 0.058), abs=1e-4)


def test_superpose_refuses_a_step_that_does_not_divide_the_ui():
    time = np.arange(200) * eye.UI / 30.5
    with pytest.raises(eye.EyeError):
        eye.superpose(time, np.exp(-((time - 50 * eye.UI / 30.5) / 10e-12) ** 2), [1, 0, 1])
