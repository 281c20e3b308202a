# ---------------------------------------------------------------------------
# test_clocks.py : clock and demultiplexer measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import demux
from demux import find_offset, interleave, sample_bits, valid_window
from freda.clocking import (LARGE_SWING, PERIOD, RAMP, SMALL_SWING, clock_sources, crossings,
                            distinct_times, duty_and_skew, expected_error, held_level, mean_power, prbs7, pwl_bits,
                            pwl_levels, slicer_front, stream_levels, table_source)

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


def table_pairs(line):
    numbers = line.split("pwl(time,")[1].split(")")[0].replace("\n+", " ").replace(",", " ").split()
    values = [float(number) for number in numbers]
    return values[0::2], values[1::2]


def test_table_source_plays_its_corners_and_holds_the_last_level():
    line = table_source("bx", "a", "0", [0, 10 * PS, 20 * PS], [0, 1, 0.5], 100 * PS, "{vdd}")
    assert line.startswith("bx a 0 v={vdd}*pwl(time,")
    times, levels = table_pairs(line)
    assert times == pytest.approx([0, 10 * PS, 20 * PS, 100 * PS + PERIOD])
    assert levels == pytest.approx([0, 1, 0.5, 0.5])
    assert "{vdd}" not in table_source("by", "b", "0", [0, 10 * PS], [0.2, 0.3], 50 * PS)


@pytest.mark.parametrize("time, value", [([0, 20 * PS, 10 * PS], [0, 1, 0]), ([0, 10 * PS], [0, 1, 0]), ([0], [1])])
def test_table_source_rejects_garbled_tables(time, value):
    with pytest.raises(ValueError):
        table_source("bx", "a", "0", time, value, 100 * PS)


def test_table_clock_matches_the_pulse_clock():
    lines = clock_sources(500 * PS, held=True, stop=1000 * PS).split("\nb")
    positive, negative = table_pairs(lines[0]), table_pairs(lines[1])
    assert positive[0][1:4] == pytest.approx([500 * PS, 515 * PS, 562.5 * PS])
    assert positive[1][1:4] == [0, 1, 1]
    assert negative[0][1:3] == pytest.approx([562.5 * PS, 577.5 * PS])
    assert negative[1][:3] == [0, 0, 1]
    free = table_pairs(clock_sources(500 * PS, stop=1000 * PS).split("\nb")[1])
    assert free[1][:3] == [1, 1, 0]
    assert free[0][-1] >= 1000 * PS


def test_table_front_plays_the_same_levels_as_the_pwl_front():
    levels = stream_levels([1, 0, 1], [1, 0, 0])
    pulse = slicer_front(levels, 500 * PS, RAMP).splitlines()[1]
    table = slicer_front(levels, 500 * PS, RAMP, stop=800 * PS)
    times, values = table_pairs(table.split("\nbyn")[0])
    assert (times[:-1], values[:-1]) == (pytest.approx(pairs(pulse.split("pwl(")[1].rstrip(")"))[0]),
                                         pytest.approx(pairs(pulse.split("pwl(")[1].rstrip(")"))[1]))
    assert "vyp" not in table and "byn yn_src 0" in table


def test_distinct_times_keeps_the_last_of_repeated_samples():
    waves = distinct_times({"x": [0, 1, 1, 1, 2], "a": [5, 6, 7, 8, 9]})
    assert list(waves["x"]) == [0, 1, 2]
    assert list(waves["a"]) == [5, 8, 9]
    with pytest.raises(ValueError):
        distinct_times({"x": [0, 2, 1], "a": [1, 2, 3]})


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


# ---------------------------------------------------------------------------
# releases in one run
# ---------------------------------------------------------------------------
def test_releases_keep_the_ck0_phase_and_step_through_the_states():
    releases = demux.release_times()
    assert len(releases) == demux.STATES == 4
    assert releases[0] == pytest.approx(demux.RELEASE)
    for earlier, later in zip(releases, releases[1:]):
        periods = (later - earlier) / PERIOD
        assert periods == pytest.approx(round(periods))
        assert later - earlier >= demux.READ_TO - demux.RESET_LOW


def levels_at(line, instants):
    times, levels = table_pairs(line)
    return np.interp(instants, times, levels)


def test_reset_source_drops_before_each_later_release_only():
    releases = demux.release_times()
    stop = releases[-1] + demux.READ_TO
    line = demux.reset_source(releases, stop)
    assert line.startswith("brstb rstb 0 v={vdd}*pwl(time,")
    assert levels_at(line, [releases[0] - PS, releases[0] + 20 * PS, stop]) == pytest.approx([0, 1, 1])
    for earlier, release in zip(releases, releases[1:]):
        inside = [earlier + demux.READ_FROM, release - PS, release + 20 * PS]
        assert levels_at(line, inside) == pytest.approx([1, 0, 1])
        assert levels_at(line, [release - demux.RESET_LOW - PS]) == pytest.approx([1])


def test_segment_bits_meet_each_release_as_its_own_run_would():
    pattern = prbs7(127)
    first_edge = 550 * PS
    releases = demux.release_times()
    bits = demux.segment_bits(pattern, first_edge, releases)
    assert len(bits) * PERIOD / 2 > releases[-1] + demux.READ_TO - first_edge
    for state, release in enumerate(releases):
        alone = demux.RELEASE + state * PERIOD
        for after in (0.0, 1.0e-9, 2.3e-9):
            slot = round((release + after - first_edge) / (PERIOD / 2))
            slot_alone = round((alone + after - first_edge) / (PERIOD / 2))
            assert bits[slot] == pattern[slot_alone % 127]
    assert bits != demux.segment_bits(prbs7(127, seed=0x35), first_edge, releases)


def word_waves(release, offset, setup=220 * PS, hold=280 * PS, captures=5):
    """ck2g and 16 word bits of one release: the word of capture m holds stream bits from offset + 8 m."""
    time = np.arange(release, release + demux.READ_TO + 100 * PS, 0.5 * PS)
    instants = release + 0.52e-9 + 0.5e-9 * np.arange(captures)
    ck2g = np.where(((time - instants[0] + 250 * PS) % (500 * PS)) < 250 * PS, 0.0, 1.0)
    ck2g[time > instants[-1] + 250 * PS] = 0.0
    data, error = prbs7(127), list(expected_error(prbs7(127), prbs7(127, seed=0x35)))
    waves = {"x": time, "ck2g": ck2g}
    for stream, prefix in ((data, "din"), (error, "err")):
        for bit in range(8):
            wave = np.zeros(time.shape)
            for index, instant in enumerate(instants):
                value = stream[(offset + 8 * index + bit) % 127]
                wave = np.where((time >= instant - setup) & (time < instant + hold), value, wave)
            waves[f"{prefix}{bit}"] = wave
    return waves, {"data": data, "error": error}


def test_read_release_finds_the_offset_and_window_of_its_own_span():
    release = 3.725e-9
    waves, sent = word_waves(release, 12)
    result = demux.read_release("release1", waves, 0.5, release, sent)
    assert result["words"] == 3
    assert result["data_offset"] == 28 and result["error_offset"] == 28
    assert result["setup"] == pytest.approx(220 * PS, abs=1 * PS)
    assert result["hold"] == pytest.approx(280 * PS, abs=1 * PS)


def test_read_release_needs_three_captures_and_every_wave():
    release = 3.725e-9
    waves, sent = word_waves(release, 12, captures=4)
    with pytest.raises(spice_error()):
        demux.read_release("release1", waves, 0.5, release, sent)
    waves, sent = word_waves(release, 12)
    del waves["err3"]
    with pytest.raises(KeyError):
        demux.read_release("release1", waves, 0.5, release, sent)


def spice_error():
    from freda.spice import SimulationError

    return SimulationError
