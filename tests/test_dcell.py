# ---------------------------------------------------------------------------
# test_dcell.py : delay bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import dcell_review
import delay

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
# bias stand-in
# ---------------------------------------------------------------------------
def test_constant_gm_current_interpolates():
    currents = [10.0, 20.0, 30.0]
    gm = [400e-6, 600e-6, 700e-6]
    assert delay.constant_gm_current(currents, gm, 650e-6) == pytest.approx(25.0)
    assert delay.constant_gm_current(currents, gm, 500e-6) == pytest.approx(15.0)


@pytest.mark.parametrize("gm, target", [
    ([400e-6, 600e-6, 700e-6], 800e-6),
    ([400e-6, 600e-6, 700e-6], 300e-6),
    ([400e-6, 700e-6, 600e-6], 500e-6),
    ([400e-6, np.nan, 700e-6], 500e-6),
])
def test_constant_gm_current_rejects_bad_tables(gm, target):
    with pytest.raises(ValueError):
        delay.constant_gm_current([10.0, 20.0, 30.0], gm, target)


def test_replica_size_is_a_whole_share_of_the_footer():
    assert delay.replica_size(80, 260) == (13, 4)
    with pytest.raises(Exception):
        delay.replica_size(1, 1000)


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
    band, gain_dc, gain_8 = delay.measure_line(tmp_path, [0])
    assert band[0] == pytest.approx([62.5, 62.5, 62.5], abs=1e-6)
    assert gain_dc[0] == pytest.approx(-2.0)
    assert gain_8[0] == pytest.approx(-2.0)


def test_measure_line_rejects_an_implausible_gain(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12) * 1e-9)
    with pytest.raises(Exception):
        delay.measure_line(tmp_path, [0])


def test_measure_line_rejects_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        delay.measure_line(tmp_path, [5])


def test_measure_line_rejects_a_gain_step_between_codes(tmp_path):
    write_line(tmp_path, 0, pure_delay(250e-12))
    write_line(tmp_path, 1, pure_delay(250e-12) * 10 ** (-8 / 20))
    with pytest.raises(Exception):
        delay.measure_line(tmp_path, [0, 1])
