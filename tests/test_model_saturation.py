# ---------------------------------------------------------------------------
# test_model_saturation.py : compression fit and line waveforms at the swing
# ---------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from freda import measure, tx
from model import eye, link, saturation

CASES = Path(__file__).resolve().parent / "cases"
TABLE = json.loads((CASES / "model_tt.json").read_text())
STEP  = 0.5e-12
TAU   = 8e-12                       # one-pole block of about 20 GHz
FREQ  = np.arange(1, 201) * 200e6   # the tables' AC grid


def with_levels(ctle_mv, cell_mv):
    """TABLE with the CTLE's level and the cells' (one for all four, or a list)."""
    table = copy.deepcopy(TABLE)
    cells = list(cell_mv) if np.ndim(cell_mv) else [cell_mv] * 4
    table["saturation"] = {"ctle_mv": ctle_mv, "cell_mv": cells}
    return table


def nrz(bits=160, swing=0.15, seed=5):
    """Random NRZ of +-SWING with 20 ps edges, on a 0.5 ps grid."""
    levels = swing * (2.0 * np.random.default_rng(seed).integers(0, 2, bits) - 1)
    time = np.arange(int(bits * tx.UI / STEP)) * STEP
    edge = np.clip((time % tx.UI) / 20e-12, 0, 1)
    index = np.minimum((time // tx.UI).astype(int), bits - 1)
    previous = np.concatenate([[0.0], levels[:-1]])[index]
    return time, previous + (levels[index] - previous) * edge


def block(values, level, lag):
    """One-pole block followed by LEVEL * tanh, its output LAG late."""
    factor = np.exp(-STEP / TAU)
    out = np.zeros_like(values)
    for index in range(1, values.size):
        out[index] = factor * out[index - 1] + (1 - factor) * values[index]
    shifted = np.roll(out, int(round(lag / STEP)))
    return shifted if level is None else level * np.tanh(shifted / level)


ONE_POLE = 1 / (1 + 2j * np.pi * FREQ * TAU)


# ---------------------------------------------------------------------------
# saturation and fit
# ---------------------------------------------------------------------------
def test_saturate_known_values():
    assert saturation.saturate(0.1, 0.2) == pytest.approx(0.2 * np.tanh(0.5), rel=1e-12)
    assert saturation.saturate(-0.1, 0.2) == pytest.approx(-0.2 * np.tanh(0.5), rel=1e-12)
    assert saturation.saturate(1e-4, 0.05) == pytest.approx(1e-4, rel=1e-5)
    assert abs(saturation.saturate(10.0, 0.05)) <= 0.05
    for level in (0.0, -0.1):
        with pytest.raises(saturation.SaturationError):
            saturation.saturate(0.1, level)


@pytest.mark.parametrize("level", [0.10, 0.20])
def test_fit_finds_the_level(level):
    time, values = nrz()
    found, lag = saturation.fit_level(time, values, block(values, level, 0.0), FREQ, ONE_POLE, 20 * tx.UI)
    assert found == pytest.approx(level, rel=0.05)
    assert abs(lag) < 1.5e-12


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_fit_finds_the_sign_of_the_lag(late):
    time, values = nrz()
    found, lag = saturation.fit_level(time, values, block(values, 0.12, late), FREQ, ONE_POLE, 20 * tx.UI)
    assert lag == pytest.approx(late, abs=1.5e-12)
    assert found == pytest.approx(0.12, rel=0.05)


def test_a_linear_block_fits_at_the_top_of_the_range():
    time, values = nrz()
    found, _ = saturation.fit_level(time, values, block(values, None, 0.0), FREQ, ONE_POLE, 20 * tx.UI)
    assert found > 1.0


def test_fit_refuses_garbled_input():
    time, values = nrz()
    output = block(values, 0.1, 0.0)
    broken = values.copy()
    broken[100] = np.nan
    calls = [lambda: saturation.fit_level(time, broken, output, FREQ, ONE_POLE, 20 * tx.UI),
             lambda: saturation.fit_level(time[::-1], values, output, FREQ, ONE_POLE, 20 * tx.UI),
             lambda: saturation.fit_level(time, values, output[:-5], FREQ, ONE_POLE, 20 * tx.UI),
             lambda: saturation.fit_level(time, values, output, FREQ, ONE_POLE, time[-1] - 10 * tx.UI),
             lambda: saturation.fit_level(time, values, np.zeros_like(values), FREQ, ONE_POLE, 20 * tx.UI)]
    for call in calls:
        with pytest.raises(saturation.SaturationError):
            call()


# ---------------------------------------------------------------------------
# line waveforms and equivalent pulses
# ---------------------------------------------------------------------------
def test_line_input_is_the_linear_wave_through_the_ctle_level():
    _, linear, _ = saturation.line_waves(with_levels(1e6, 1e6), 7)
    _, waves, _ = saturation.line_waves(with_levels(240.0, 1e6), 7)
    assert np.allclose(waves[0], 0.24 * np.tanh(linear[0] / 0.24), atol=1e-9)
    assert np.max(np.abs(waves[0])) < 0.24
    assert np.ptp(waves[0]) < 0.85 * np.ptp(linear[0])


def test_a_lower_cell_level_gives_a_smaller_swing_down_the_line():
    _, high, _ = saturation.line_waves(with_levels(1e6, 200.0), 7)
    _, low, _ = saturation.line_waves(with_levels(1e6, 100.0), 7)
    assert np.allclose(high[0], low[0])
    for cell in range(1, 5):
        assert np.ptp(low[cell]) < 0.8 * np.ptp(high[cell])
        assert np.max(np.abs(low[cell])) <= 0.1


def test_each_cell_takes_its_own_level():
    _, plain, _ = saturation.line_waves(with_levels(1e6, 1e6), 7)
    _, waves, _ = saturation.line_waves(with_levels(1e6, [1e6, 100.0, 1e6, 1e6]), 7)
    assert np.allclose(waves[:2], plain[:2])
    assert np.max(np.abs(waves[2])) <= 0.1 < np.max(np.abs(plain[2]))


def test_equivalent_pulses_without_compression_are_the_small_signal_pulses():
    time, rows = saturation.equivalent_pulses(with_levels(1e6, 1e6), 7)
    small_time, small = link.tap_pulses(TABLE, 7)
    assert np.array_equal(time, small_time)
    peak = int(np.argmax(small[1]))
    window = slice(peak - 4 * 32, peak + 60 * 32)
    assert np.max(np.abs(rows[:, window] - small[:, window])) < 0.01 * small[1, peak]


def test_equivalent_pulse_gives_back_the_compressed_wave():
    table = with_levels(240.0, 180.0)
    _, waves, _ = saturation.line_waves(table, 7)
    time, rows = saturation.equivalent_pulses(table, 7)
    main, post = tx.deemphasis_taps()
    pulse = main * rows[1] + post * np.interp(time - tx.UI, time, rows[1], left=0.0)
    bits = measure.prbs7(saturation.PERIOD_BITS)
    wave_time, wave = eye.superpose(time, pulse, np.tile(bits, 3))

    grid, step, count = saturation.periodic_grid()
    gain = link.resample(np.asarray(TABLE["freq_hz"]), link.complex_array(TABLE["tap_gain"], "tap_gain"), grid)
    expected = np.fft.irfft(np.fft.rfft(waves[1]) * gain, count)
    last = (wave_time >= 2 * count * step) & (wave_time < 3 * count * step)
    index = np.rint(np.mod(wave_time[last], count * step) / step).astype(int) % count
    assert np.max(np.abs(wave[last] - expected[index])) < 1e-3 * np.ptp(expected)


def test_line_waves_refuse_a_table_without_levels():
    table = copy.deepcopy(TABLE)
    table.pop("saturation", None)
    for broken in (table, with_levels(-1.0, 100.0), with_levels(200.0, 0.0), with_levels(200.0, [100.0] * 3),
                   with_levels(200.0, [100.0, -5.0, 100.0, 100.0])):
        with pytest.raises(saturation.SaturationError):
            saturation.line_waves(broken, 7)
    garbled = copy.deepcopy(TABLE)
    garbled["saturation"] = {"ctle_mv": "high"}
    with pytest.raises(saturation.SaturationError):
        saturation.line_waves(garbled, 7)
    with pytest.raises(saturation.SaturationError):
        saturation.line_waves(with_levels(200.0, 100.0), 9)
