# ---------------------------------------------------------------------------
# test_clocks.py : clock and demultiplexer measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from demux import find_offset, interleave, sample_bits, valid_window
from freda.clocking import (LARGE_SWING, SMALL_SWING, clock_sources, crossings, duty_and_skew, expected_error,
                            held_level, mean_power, prbs7, pwl_bits, pwl_levels, stream_levels)

PS = 1e-12
STEP = 0.1 * PS


def square(rises, falls, stop, edge=10 * PS, start_high=False):
    """Trapezoid clock of swing 1 with 50 % points at the given rise and fall instants."""
    time = np.arange(0, stop, STEP)
    wave = np.full(time.shape, 1.0 if start_high else 0.0)
    for instant, sign in sorted([(t, 1) for t in rises] + [(t, -1) for t in falls]):
        ramp = np.clip((time - instant) / edge + 0.5, 0, 1)
        wave = np.where(time >= instant - edge / 2, ramp if sign > 0 else 1 - ramp, wave)
    return time, wave


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
def test_crossings_finds_each_edge_in_its_own_direction():
    time, wave = square([100 * PS, 300 * PS], [170 * PS], 400 * PS)
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([100 * PS, 300 * PS], abs=0.05 * PS)
    assert crossings(time, wave, 0.5, "fall") == pytest.approx([170 * PS], abs=0.05 * PS)
    assert crossings(time, wave, 0.5).size == 3


def test_crossings_interpolates_between_samples():
    time = np.array([0.0, 10 * PS])
    wave = np.array([0.0, 1.0])
    assert crossings(time, wave, 0.25, "rise")[0] == pytest.approx(2.5 * PS)


@pytest.mark.parametrize("time, wave", [
    (np.arange(5.0), np.arange(4.0)),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([1.0]), np.array([0.0])),
])
def test_crossings_rejects_garbled_input(time, wave):
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.array([0.0, 1.0, 0.0]), 0.5, "up")


# ---------------------------------------------------------------------------
# duty and skew
# ---------------------------------------------------------------------------
def two_phases(high0, high180, delay180, cycles=8, period=125 * PS):
    rises0 = [50 * PS + k * period for k in range(cycles)]
    falls0 = [r + high0 for r in rises0]
    rises180 = [r + delay180 for r in rises0]
    falls180 = [r + high180 - period for r in rises180] + [rises180[-1] + high180]
    stop = rises0[-1] + period
    time, phase0 = square(rises0, falls0, stop)
    _, phase180 = square(rises180, falls180, stop, start_high=True)
    return time, phase0, phase180


def test_duty_and_skew_known_answer():
    time, phase0, phase180 = two_phases(64 * PS, 61 * PS, 63.5 * PS)
    result = duty_and_skew(time, phase0, phase180, 0.5, 125 * PS, 40 * PS)
    assert result["duty0"] == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert result["duty180"] == pytest.approx(-1.5 * PS, abs=0.05 * PS)
    assert result["skew"] == pytest.approx(1.0 * PS, abs=0.05 * PS)


def test_duty_and_skew_signs_follow_the_phases():
    time, phase0, phase180 = two_phases(61 * PS, 64 * PS, 61.0 * PS)
    result = duty_and_skew(time, phase0, phase180, 0.5, 125 * PS, 40 * PS)
    assert result["duty0"] == pytest.approx(-1.5 * PS, abs=0.05 * PS)
    assert result["duty180"] == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert result["skew"] == pytest.approx(-1.5 * PS, abs=0.05 * PS)


def test_duty_and_skew_needs_edges():
    time = np.arange(0, 500 * PS, STEP)
    with pytest.raises(ValueError):
        duty_and_skew(time, np.zeros_like(time), np.ones_like(time), 0.5, 125 * PS, 0)


# ---------------------------------------------------------------------------
# power
# ---------------------------------------------------------------------------
def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert mean_power(time, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert mean_power(time, current, 0.7, 0, 0.4e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_rejects_an_interval_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        mean_power(time, -np.ones_like(time), 0.7, 0.5e-9, 2e-9)


# ---------------------------------------------------------------------------
# pattern sources
# ---------------------------------------------------------------------------
def test_pwl_bits_places_each_change_on_its_bit():
    text = pwl_bits([0, 1, 1, 0], 10 * PS, 100 * PS, 0.7, edge=4 * PS)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 108 * PS, 112 * PS, 308 * PS, 312 * PS])
    assert levels == [0, 0, 0.7, 0.7, 0]


def pairs(text):
    values = [float(word) for word in text.split()]
    return values[0::2], values[1::2]


def test_pwl_bits_at_power_up_rises_from_zero_first():
    times, levels = pairs(pwl_bits([1, 0], 10 * PS, 100 * PS, 0.7, edge=4 * PS, ramp=50 * PS))
    assert times == pytest.approx([0, 50 * PS, 108 * PS, 112 * PS])
    assert levels == [0, 0.7, 0.7, 0]


def test_pwl_levels_places_each_level_on_its_bit():
    times, levels = pairs(pwl_levels([0.1, -0.2, -0.2, 0.3], 10 * PS, 100 * PS, edge=4 * PS))
    assert times == pytest.approx([0, 108 * PS, 112 * PS, 308 * PS, 312 * PS])
    assert levels == pytest.approx([0.1, 0.1, -0.2, -0.2, 0.3])


def test_pwl_levels_at_power_up_starts_from_zero():
    times, levels = pairs(pwl_levels([0.3, 0.4], 100 * PS, 100 * PS, edge=4 * PS, ramp=60 * PS))
    assert times == pytest.approx([0, 60 * PS, 198 * PS, 202 * PS])
    assert levels == pytest.approx([0, 0.3, 0.3, 0.4])


@pytest.mark.parametrize("values, ramp", [([], None), ([0.1, 0.2], 300 * PS), ([0.1, 0.2], 0.0)])
def test_pwl_levels_rejects_no_levels_or_a_late_ramp(values, ramp):
    with pytest.raises(ValueError):
        pwl_levels(values, 10 * PS, 100 * PS, edge=4 * PS, ramp=ramp)


def test_held_level_ramps_only_at_power_up():
    assert held_level("{vdd}") == "{vdd}"
    assert held_level(0.34, 400 * PS) == "pwl(0 0 4.0000e-10 0.34)"


def test_held_clock_starts_both_sides_low_and_complementary():
    lines = clock_sources(500 * PS, held=True).splitlines()
    positive, negative = lines[0].split("pulse(")[1].split(), lines[1].split("pulse(")[1].split()
    assert positive[:3] == ["0", "{vdd}", "5.0000e-10"]
    assert negative[:3] == ["0", "{vdd}", "5.6250e-10"]
    assert clock_sources(500 * PS).splitlines()[1].split("pulse(")[1].split()[:2] == ["{vdd}", "0"]


def test_stream_levels_put_data_in_the_sign_and_large_in_the_size():
    levels = stream_levels([1, 0, 1, 0], [1, 1, 0, 0])
    assert levels == pytest.approx([LARGE_SWING / 2, -LARGE_SWING / 2, SMALL_SWING / 2, -SMALL_SWING / 2])
    assert LARGE_SWING > 2 * SMALL_SWING


@pytest.mark.parametrize("data, large", [([1, 0], [1]), ([1, 2], [0, 1]), ([], [])])
def test_stream_levels_rejects_unequal_or_garbled_bits(data, large):
    with pytest.raises(ValueError):
        stream_levels(data, large)


def test_expected_error_is_one_only_on_a_large_one():
    assert list(expected_error([1, 1, 0, 0], [1, 0, 1, 0])) == [1, 0, 0, 0]
    assert list(expected_error([0, 1], [1, 1])) == [0, 1]
    with pytest.raises(ValueError):
        expected_error([1, 0], [1])


def test_prbs7_has_its_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127))
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


# ---------------------------------------------------------------------------
# sampling and window
# ---------------------------------------------------------------------------
def test_sample_bits_reads_levels():
    time, wave = square([100 * PS], [300 * PS], 400 * PS)
    assert list(sample_bits(time, wave, 0.5, [50 * PS, 200 * PS, 350 * PS])) == [0, 1, 0]
    with pytest.raises(ValueError):
        sample_bits(time, wave, 0.5, [500 * PS])
    with pytest.raises(ValueError):
        sample_bits(time, wave[:-1], 0.5, [50 * PS])


def test_valid_window_takes_the_worst_side_of_every_wave():
    time, first = square([100 * PS], [600 * PS], 800 * PS)
    _, second = square([200 * PS], [500 * PS], 800 * PS)
    window, setup, hold = valid_window(time, [first, second], 0.5, [300 * PS])
    assert setup == pytest.approx(100 * PS, abs=0.05 * PS)
    assert hold == pytest.approx(200 * PS, abs=0.05 * PS)
    assert window == pytest.approx(300 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("captures", [[300 * PS, 700 * PS], [700 * PS, 300 * PS]])
def test_valid_window_picks_the_least_capture_in_any_order(captures):
    time, wave = square([100 * PS, 800 * PS], [500 * PS], 1000 * PS)
    window, setup, hold = valid_window(time, [wave], 0.5, captures)
    assert setup == pytest.approx(200 * PS, abs=0.05 * PS)
    assert hold == pytest.approx(100 * PS, abs=0.05 * PS)
    assert window == pytest.approx(300 * PS, abs=0.05 * PS)


def test_valid_window_needs_transitions_on_both_sides():
    time, wave = square([100 * PS], [], 400 * PS)
    with pytest.raises(ValueError):
        valid_window(time, [wave], 0.5, [300 * PS])


# ---------------------------------------------------------------------------
# bit order
# ---------------------------------------------------------------------------
def test_interleave_puts_even_bits_first():
    even = [[1, 1, 1, 1], [0, 0, 0, 0]]
    odd = [[0, 0, 0, 0], [1, 1, 1, 1]]
    assert list(interleave(even, odd)) == [1, 0] * 4 + [0, 1] * 4
    with pytest.raises(ValueError):
        interleave(even, odd[:1])


def test_find_offset_accepts_the_right_order_only():
    pattern = prbs7(127)
    stream = [pattern[(37 + k) % 127] for k in range(32)]
    assert find_offset(stream, pattern) == 37
    even, odd = np.array(stream[0::2]).reshape(4, 4), np.array(stream[1::2]).reshape(4, 4)
    assert find_offset(interleave(even, odd), pattern) == 37
    assert find_offset(interleave(odd, even), pattern) is None
    with pytest.raises(ValueError):
        find_offset([], pattern)


def test_clocks_bench_refuses_an_unknown_option():
    import clocks

    for arguments in (["--power"], ["--timing", "--timing"], ["timing"]):
        with pytest.raises(ValueError):
            clocks.main(arguments)
