# ---------------------------------------------------------------------------
# test_fit.py : FFE tap fit from a pulse response
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import fit

UI = 62.5e-12


def cursors(values, centre):
    samples = np.zeros(40)
    samples[centre - 1:centre - 1 + len(values)] = values
    return samples


def pulse_through(points, peak=3e-9, step=1e-12):
    """Piecewise-linear pulse through POINTS (pre-cursor first) at UI spacing, main at PEAK."""
    time = np.arange(0, 6e-9, step)
    knots = peak + (np.arange(len(points)) - 1) * UI
    knots = np.concatenate([[knots[0] - UI], knots, [knots[-1] + UI]])
    return time, np.interp(time, knots, np.concatenate([[0], points, [0]]))


# ---------------------------------------------------------------------------
# zero forcing
# ---------------------------------------------------------------------------
def test_one_post_cursor_gives_alternating_taps():
    weights = fit.zero_forcing(cursors([0.0, 1.0, 0.5], 10), 10)
    assert weights == pytest.approx([0, 15, -7.5, 3.75, -1.875])


def test_one_pre_cursor_gives_a_negative_pre_tap():
    weights = fit.zero_forcing(cursors([0.2, 1.0], 10), 10)
    assert weights == pytest.approx([-3, 15, 0, 0, 0], abs=1e-12)


def test_isi_scales_the_taps():
    small = fit.zero_forcing(cursors([0.05, 1.0, 0.2, 0.1], 10), 10)
    large = fit.zero_forcing(cursors([0.10, 1.0, 0.4, 0.2], 10), 10)
    assert np.all(np.abs(large[[0, 2]]) > 1.8 * np.abs(small[[0, 2]]))
    assert small[0] < 0 and small[2] < 0


def test_equalised_cursors_are_zero_where_forced():
    samples = cursors([0.1, 1.0, 0.45, 0.2, 0.08, 0.03], 10)
    weights = fit.zero_forcing(samples, 10)
    span, out = fit.equalised_cursors(samples, weights, 10)
    for m in fit.ZEROED:
        assert out[span == m][0] == pytest.approx(0, abs=1e-9)
    assert out[span == 0][0] > 10


def test_zero_forcing_refuses_garbled_samples():
    with pytest.raises(fit.FitError):
        fit.zero_forcing(np.array([0.1, np.nan, 0.2]), 1)
    with pytest.raises(fit.FitError):
        fit.zero_forcing(cursors([0.1, -1.0], 10), 10)
    with pytest.raises(fit.FitError):
        fit.zero_forcing(cursors([0.1, 1.0], 10), 50)


# ---------------------------------------------------------------------------
# codes and phase
# ---------------------------------------------------------------------------
def test_fit_codes_and_phase():
    time, pulse = pulse_through([0.1, 1.0, 0.5, 0.2, 0.05])
    result = fit.fit_tap_codes(time, pulse, UI)
    assert result.codes[1] == 15
    assert result.codes[0] < 0 and result.codes[2] < 0
    assert result.phase == pytest.approx(0, abs=0.1 * UI)
    assert result.isi < 0.15 * result.main


@pytest.mark.parametrize("shift", [-20e-12, 20e-12])
def test_fit_follows_a_shifted_pulse(shift):
    time, pulse = pulse_through([0.1, 1.0, 0.5, 0.2, 0.05])
    _, moved = pulse_through([0.1, 1.0, 0.5, 0.2, 0.05], peak=3e-9 + shift)
    base = fit.fit_tap_codes(time, pulse, UI)
    later = fit.fit_tap_codes(time, moved, UI)
    assert later.sample_time - base.sample_time == pytest.approx(shift, abs=2e-12)
    assert later.codes == base.codes


def test_fit_refuses_garbled_input():
    time, pulse = pulse_through([0.1, 1.0, 0.5])
    broken = pulse.copy()
    broken[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_tap_codes(time, broken, UI)
    with pytest.raises(fit.FitError):
        fit.fit_tap_codes(time[:-1], pulse, UI)
    with pytest.raises(fit.FitError):
        fit.fit_tap_codes(time, -pulse, UI)
    with pytest.raises(fit.FitError):
        fit.fit_tap_codes(time[time < 3.2e-9], pulse[time < 3.2e-9], UI)


def test_tap_bits():
    assert fit.tap_bits(5) == (0, 1, 0, 1, 0)
    assert fit.tap_bits(-5) == (1, 1, 0, 1, 0)
    assert fit.tap_bits(-15) == (1, 1, 1, 1, 1)
    for bad in (16, -16, 1.5, True):
        with pytest.raises(fit.FitError):
            fit.tap_bits(bad)


# ---------------------------------------------------------------------------
# fit on measured tap responses
# ---------------------------------------------------------------------------
def _responses(ui=62.5e-12, isi=(0.2, 0.3, -0.1, 0.05)):
    """A main pulse with known pre-cursor and post-cursor ISI, and ideal tap responses one UI apart."""
    time = np.arange(0, 60 * ui, ui / 32)
    peak = 10 * ui

    def pulse(at):
        return np.clip(1 - np.abs(time - at) / ui, 0, None)

    pre, post1, post2, post3 = isi
    main = pulse(peak) + pre * pulse(peak - ui) + post1 * pulse(peak + ui) + post2 * pulse(peak + 2 * ui) \
        + post3 * pulse(peak + 3 * ui)
    taps = {0: 0.1 * pulse(peak - ui), 2: 0.1 * pulse(peak + ui), 3: 0.1 * pulse(peak + 2 * ui),
            4: 0.1 * pulse(peak + 3 * ui)}
    return time, main, taps, peak


def test_fit_tap_responses_cancels_known_isi():
    from freda.fit import fit_tap_responses
    time, main, taps, peak = _responses()
    result = fit_tap_responses(time, main, taps, probe_code=1, ui=62.5e-12)
    # each tap adds 0.1 per code, so the ISI of 0.2, 0.3, -0.1 needs -2, -3, +1
    assert result.codes == (-2, 15, -3, 1, 0)
    assert abs(result.sample_time - peak) < 62.5e-12 / 16


def test_fit_tap_responses_follows_sign_of_isi():
    from freda.fit import fit_tap_responses
    time, main, taps, _ = _responses(isi=(-0.2, -0.3, 0.1, -0.05))
    result = fit_tap_responses(time, main, taps, probe_code=1, ui=62.5e-12)
    assert result.codes[0] == 2 and result.codes[2] == 3 and result.codes[3] == -1


def test_fit_tap_responses_refuses_missing_tap():
    from freda.fit import FitError, fit_tap_responses
    time, main, taps, _ = _responses()
    del taps[3]
    with pytest.raises(FitError):
        fit_tap_responses(time, main, taps, probe_code=1, ui=62.5e-12)


def test_fit_tap_responses_refuses_garbled_response():
    from freda.fit import FitError, fit_tap_responses
    time, main, taps, _ = _responses()
    taps[2] = taps[2][:-5]
    with pytest.raises(FitError):
        fit_tap_responses(time, main, taps, probe_code=1, ui=62.5e-12)
