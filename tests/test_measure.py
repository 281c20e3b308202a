# ---------------------------------------------------------------------------
# test_measure.py : unit tests of the lane measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import measure
from freda.measure import MeasurementError

UI = 62.5e-12


# ---------------------------------------------------------------------------
# synthetic slicer input
# ---------------------------------------------------------------------------
def arch_eye(bits, skew, amplitude=0.1, isi=0.25, offset=0.0375, step=0.25e-12, t0=0.0):
    """Half-sine arches of sign (2b-1) starting skew UI into each slot, with post-cursor ISI and a DC offset.

    Height is 2*(1-isi)*amplitude at phase skew+0.5, and at threshold 0 the eye is open where
    (1-isi)*amplitude*sin(pi*x) > |offset|."""
    bits = np.asarray(bits)
    time = np.arange(t0 + (skew - 1) * UI, t0 + (bits.size + skew) * UI, step)
    position = (time - t0) / UI - skew
    slot = np.floor(position).astype(int)
    within = position - slot
    valid = (slot >= 1) & (slot < bits.size)
    symbol = np.where(valid, 2.0 * bits[np.clip(slot, 0, bits.size - 1)] - 1, 0.0)
    previous = np.where(valid, 2.0 * bits[np.clip(slot - 1, 0, bits.size - 1)] - 1, 0.0)
    arch = np.sin(np.pi * within)
    return time, amplitude * arch * (symbol + isi * previous) + offset


def expected_width(amplitude=0.1, isi=0.25, offset=0.0375):
    return 1 - 2 / np.pi * np.arcsin(abs(offset) / ((1 - isi) * amplitude))


def nrz(bits, level, offset, isi=0.0, step=1e-12, rise=10e-12):
    """NRZ with linear edges of length rise and one post-cursor of isi times the level."""
    bits = np.asarray(bits)
    time = np.arange(0, bits.size * UI, step)
    symbol = 2.0 * bits - 1
    target = level * (symbol + isi * np.concatenate(([0.0], symbol[:-1])))
    position = time / UI
    slot = np.minimum(np.floor(position).astype(int), bits.size - 1)
    within = (position - slot) * UI
    previous = np.where(slot > 0, target[slot - 1], target[0])
    blend = np.clip(within / rise, 0, 1)
    return time, previous + (target[slot] - previous) * blend + offset


# ---------------------------------------------------------------------------
# prbs7 and align
# ---------------------------------------------------------------------------
def test_prbs7_period_balance_and_recurrence():
    bits = measure.prbs7(300, seed=0x5A)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 300))
    assert "".join(map(str, measure.prbs7(24))) == "000000100000110000101000"


def test_prbs7_rejects_bad_arguments():
    for n, seed in ((0, 1), (10, 0), (10, 128), (2.5, 1), (None, 1)):
        with pytest.raises(MeasurementError):
            measure.prbs7(n, seed)


@pytest.mark.parametrize("lag", [3, 120])
def test_align_finds_lag_and_counts_errors(lag):
    sent = measure.prbs7(400)
    received = sent[lag:lag + 180].copy()
    received[[10, 50, 51]] ^= 1
    assert measure.align(received, sent) == (lag, 3, 180)


def test_align_reports_inverted_stream_as_all_errors():
    sent = measure.prbs7(400)
    received = 1 - sent[40:200]
    lag, errors, compared = measure.align(received, sent)
    assert (lag, errors, compared) == (40, 160, 160)


def test_align_refuses_short_or_garbled_input():
    sent = measure.prbs7(400)
    with pytest.raises(MeasurementError, match="at least 134"):
        measure.align(sent[:130], sent)
    with pytest.raises(MeasurementError):
        measure.align(sent[:200], sent[:150])
    garbled = sent[:200].astype(float)
    garbled[7] = 0.5
    with pytest.raises(MeasurementError):
        measure.align(garbled, sent)
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        measure.align(garbled, sent)
    with pytest.raises(MeasurementError):
        measure.align(None, sent)
    with pytest.raises(MeasurementError):
        measure.align(sent[:200].reshape(2, 100), sent)


# ---------------------------------------------------------------------------
# interleave and sampling
# ---------------------------------------------------------------------------
def test_interleave_places_each_output():
    even = np.zeros((2, 4), dtype=int)
    odd = np.zeros((2, 4), dtype=int)
    even[0, 0] = 1
    odd[0, 0] = 1
    odd[1, 2] = 1
    assert np.flatnonzero(measure.interleave(even, odd)).tolist() == [0, 1, 13]


def test_interleave_restores_serial_stream():
    din = measure.prbs7(64)
    words = din.reshape(8, 8)
    assert np.array_equal(measure.interleave(words[:, 0::2], words[:, 1::2]), din)


def test_interleave_rejects_bad_shapes():
    with pytest.raises(MeasurementError):
        measure.interleave(np.zeros((2, 4)), np.zeros((3, 4)))
    with pytest.raises(MeasurementError):
        measure.interleave(np.zeros((2, 3)), np.zeros((2, 3)))
    with pytest.raises(MeasurementError):
        measure.interleave(np.full((2, 4), 2), np.zeros((2, 4)))
    with pytest.raises(MeasurementError):
        measure.interleave(None, np.zeros((2, 4)))


def test_crossing_times_by_direction():
    time = np.linspace(0, 1e-9, 1001)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (time - 0.1037e-9))
    assert measure.crossing_times(time, clock, 0.35, rising=True) == pytest.approx([0.1037e-9], abs=1e-14)
    assert measure.crossing_times(time, clock, 0.35, rising=False) == pytest.approx([0.6037e-9], abs=1e-14)


def test_sample_outputs_shape_and_threshold():
    time = np.array([0, 100e-12, 110e-12, 300e-12])
    first = np.array([0, 0, 0.7, 0.7])
    second = np.array([0.7, 0.7, 0.0, 0.0])
    bits = measure.sample_outputs(time, [first, second], [50e-12, 200e-12], 0.35)
    assert bits.tolist() == [[0, 1], [1, 0]]
    assert measure.sample_outputs(time, first, [104e-12, 106e-12], 0.35).ravel().tolist() == [0, 1]


def test_sample_outputs_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.sample_outputs(time, [np.zeros(11)], [2e-9], 0.35)
    with pytest.raises(MeasurementError):
        measure.sample_outputs(time, [np.zeros(10)], [0.5e-9], 0.35)
    with pytest.raises(MeasurementError):
        measure.sample_outputs(time, [np.full(11, np.nan)], [0.5e-9], 0.35)
    with pytest.raises(MeasurementError):
        measure.sample_outputs(time, [], [0.5e-9], 0.35)
    with pytest.raises(MeasurementError):
        measure.sample_outputs(time[::-1], [np.zeros(11)], [0.5e-9], 0.35)


# ---------------------------------------------------------------------------
# eye
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("skew", [0.2, -0.3, 0.45])
def test_eye_height_width_and_phase(skew):
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, skew)
    height, width, phase = measure.eye(time, v_diff, UI, 0.0, 10, 127, bits=bits)
    assert height == pytest.approx(0.15, abs=2e-4)
    assert width == pytest.approx(expected_width(), abs=3e-3)
    assert phase == pytest.approx((skew + 0.5) % 1, abs=2 / measure.PHASE_STEPS)


def test_eye_threshold_sign():
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, 0.2, offset=0.01875)
    lowered = measure.eye(time, v_diff, UI, 0.0, 10, 127, threshold=-0.01875, bits=bits)
    centred = measure.eye(time, v_diff, UI, 0.0, 10, 127, threshold=0.01875, bits=bits)
    assert lowered.width == pytest.approx(expected_width(offset=0.0375), abs=3e-3)
    assert centred.width > 0.97
    assert lowered.height == pytest.approx(centred.height)
    above = measure.eye(time, v_diff, UI, 0.0, 10, 127, threshold=0.2, bits=bits)
    assert above.height == pytest.approx(0.15, abs=2e-4)
    assert above.width == 0.0


def test_eye_closed_is_negative_with_no_width():
    bits = measure.prbs7(160)
    time, v_diff = nrz(bits, 0.08, 0.0, isi=1.25, rise=4e-12)
    height, width, _ = measure.eye(time, v_diff, UI, 0.0, 10, 127, bits=bits)
    assert height == pytest.approx(-0.04, abs=2e-4)
    assert width == 0.0


def test_eye_rejects_bad_input():
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, 0.2)
    with pytest.raises(MeasurementError):
        measure.eye(time, v_diff, UI, 0.0, 10, 127, bits=np.ones(160))
    with pytest.raises(MeasurementError, match="waveform covers"):
        measure.eye(time, v_diff, UI, 0.0, 40, 127, bits=np.concatenate((bits, bits)))
    with pytest.raises(MeasurementError):
        measure.eye(time, v_diff, UI, 0.0, 10, 127, bits=bits[:100])
    with pytest.raises(MeasurementError):
        measure.eye(time, v_diff[:-1], UI, 0.0, 10, 127, bits=bits)
    broken = v_diff.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.eye(time, broken, UI, 0.0, 10, 127, bits=bits)
    with pytest.raises(MeasurementError):
        measure.eye(time, v_diff, 0.0, 0.0, 10, 127, bits=bits)
    with pytest.raises(TypeError):
        measure.eye(time, v_diff, UI, 0.0, 10, 127)


def test_eye_refuses_a_record_that_ends_inside_the_eye():
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, 0.45)
    keep = time <= 160.1 * UI
    with pytest.raises(MeasurementError, match="still open"):
        measure.eye(time[keep], v_diff[keep], UI, 0.0, 33, 127, bits=bits)
    assert measure.eye(time, v_diff, UI, 0.0, 33, 127, bits=bits).width == pytest.approx(expected_width(), abs=3e-3)


def test_eye_scan_edges():
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, 0.0, offset=0.0)
    ones_low, zeros_high = measure.eye_scan(time, v_diff, UI, 0.0, 10, 127, [0.25, 0.5], bits=bits)
    assert ones_low == pytest.approx(0.075 * np.sin(np.pi * np.array([0.25, 0.5])), abs=2e-4)
    assert zeros_high == pytest.approx(-ones_low, abs=2e-4)


# ---------------------------------------------------------------------------
# first bit offset
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset, isi", [(2.5e-3, 0.0), (-4e-3, 0.0), (2.5e-3, 0.4), (-4e-3, -0.3)])
def test_first_bit_offset_of_shifted_nrz(offset, isi):
    bits = measure.prbs7(100, seed=3)
    time, v_diff = nrz(bits, 0.15, offset, isi=isi)
    assert measure.first_bit_offset(time, v_diff, UI, 0.0, 40, 0.6, bits=bits) == pytest.approx(offset, abs=1e-6)


def test_first_bit_offset_follows_wander_at_the_first_bit():
    bits = measure.prbs7(100, seed=9)
    time, v_diff = nrz(bits, 0.15, 0.0)
    wander = 0.2 * np.exp(-time / 20e-9)
    found = measure.first_bit_offset(time, v_diff + wander, UI, 0.0, 40, 0.5, bits=bits)
    assert found == pytest.approx(0.2 * np.exp(-40.5 * UI / 20e-9), rel=0.01)


def test_first_bit_offset_rejects_bad_input():
    bits = measure.prbs7(100)
    time, v_diff = nrz(bits, 0.15, 0.0)
    with pytest.raises(MeasurementError):
        measure.first_bit_offset(time, v_diff, UI, 0.0, 18, 0.5, bits=bits)
    with pytest.raises(MeasurementError):
        measure.first_bit_offset(time, v_diff, UI, 0.0, 40, 0.5, bits=np.tile([0, 1], 50))
    with pytest.raises(MeasurementError):
        measure.first_bit_offset(time, v_diff, UI, 0.0, 40, 0.5, bits=np.ones(100))
    with pytest.raises(MeasurementError):
        measure.first_bit_offset(time, v_diff, UI, 0.0, 40, float("nan"), bits=bits)
    with pytest.raises(MeasurementError):
        measure.first_bit_offset(time[:50], v_diff[:50], UI, 0.0, 40, 0.5, bits=bits)


# ---------------------------------------------------------------------------
# energy and phase delay
# ---------------------------------------------------------------------------
def test_energy_of_known_current():
    time = np.array([0, 1e-9, 1.1e-9, 9e-9, 10e-9, 11e-9])
    current = np.array([-5e-3, -2e-3, -2e-3, -2e-3, -2e-3, -9e-3])
    energy = measure.energy_pj_per_bit(time, current, 0.7, 16e9, 1e-9, 10e-9)
    assert energy == pytest.approx(0.7 * 2e-3 / 16e9 * 1e12)


def test_energy_weights_uneven_steps():
    time = np.array([0, 0.5e-9, 0.501e-9, 2e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    energy = measure.energy_pj_per_bit(time, current, 0.7, 16e9, 0, 2e-9)
    assert energy == pytest.approx(0.7 * 2.5e-3 / 16e9 * 1e12, rel=1e-3)


def test_energy_rejects_drawn_current_and_bad_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="no power"):
        measure.energy_pj_per_bit(time, np.full(11, 2e-3), 0.7, 16e9, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, np.full(11, -2e-3), 0.7, 16e9, 1e-9, 12e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, np.full(11, -2e-3), 0.7, 16e9, 5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(time, np.full(10, -2e-3), 0.7, 16e9, 1e-9, 9e-9)


def test_phase_delay_unwraps_a_long_delay():
    freq = np.linspace(1e6, 10e9, 4001)
    pole = 20e9
    response = np.exp(-2j * np.pi * freq * 250e-12) / (1 + 1j * freq / pole)
    expected = 250e-12 + np.arctan(4e9 / pole) / (2 * np.pi * 4e9)
    assert measure.phase_delay(freq, response, 4e9) == pytest.approx(expected, rel=1e-4)
    both = measure.phase_delay(freq, response, [2e9, 8e9])
    assert both[0] > both[1] > 250e-12


def test_phase_delay_rejects_bad_input():
    freq = np.linspace(1e6, 10e9, 101)
    response = np.exp(-2j * np.pi * freq * 60e-12)
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq, -response, 4e9)
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq[50:], response[50:], 5.5e9)
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq, response, 12e9)
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq[::-1], response, 4e9)
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq, response[:-1], 4e9)
    broken = response.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.phase_delay(freq, broken, 4e9)


# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
def test_plots_write_small_png(tmp_path):
    from freda import plots
    bits = measure.prbs7(160)
    time, v_diff = arch_eye(bits, 0.2)
    eye_path = plots.eye_plot(time, v_diff, UI, 0.0, tmp_path / "eye.png", "synthetic, behavioural", phase=0.7)
    phases = np.linspace(0, 1, 65)
    ones_low, zeros_high = measure.eye_scan(time, v_diff, UI, 0.0, 10, 127, phases, bits=bits)
    margin_path = plots.phase_margin_plot(phases, ones_low, zeros_high, tmp_path / "margin.png",
                                          "synthetic, schematic")
    for path in (eye_path, margin_path):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        width, height = np.frombuffer(path.read_bytes()[16:24], dtype=">u4")
        assert (width, height) == (600, 400)
    with pytest.raises(MeasurementError):
        plots.eye_plot(time, v_diff, UI, 0.0, tmp_path / "bad.png", "synthetic")
    with pytest.raises(MeasurementError):
        plots.phase_margin_plot(phases, ones_low[:-1], zeros_high, tmp_path / "bad.png", "synthetic, schematic")


# ---------------------------------------------------------------------------
# data delay across the line
# ---------------------------------------------------------------------------
def smooth_prbs(delay, gain=1.0, step=0.5e-12, bits=200, rise=25e-12):
    """PRBS7 NRZ with raised-cosine edges, late by DELAY."""
    pattern = 2.0 * measure.prbs7(bits) - 1.0
    time = np.arange(0.0, bits * UI, step)
    position = (time - delay) / UI
    slot = np.clip(np.floor(position).astype(int), 0, bits - 1)
    within = (position - np.floor(position)) * UI
    previous = pattern[np.clip(slot - 1, 0, bits - 1)]
    blend = np.clip(within / rise, 0.0, 1.0)
    blend = 0.5 - 0.5 * np.cos(np.pi * blend)
    return time, gain * (previous + (pattern[slot] - previous) * blend)


def test_data_delay_three_stages():
    time, early = smooth_prbs(0.0)
    _, late = smooth_prbs(3 * 58.3e-12, gain=0.8)
    delay = measure.data_delay(time, early, late, 1e-9, 9e-9, 3, (50e-12, 300e-12))
    assert delay == pytest.approx(58.3e-12, abs=0.1e-12)


def test_data_delay_divides_by_stages():
    time, early = smooth_prbs(0.0)
    _, late = smooth_prbs(120e-12)
    assert measure.data_delay(time, early, late, 1e-9, 9e-9, 1, (50e-12, 300e-12)) == pytest.approx(120e-12, abs=0.1e-12)
    assert measure.data_delay(time, early, late, 1e-9, 9e-9, 2, (50e-12, 300e-12)) == pytest.approx(60e-12, abs=0.1e-12)


def test_data_delay_swapped_nodes_fail():
    time, early = smooth_prbs(0.0)
    _, late = smooth_prbs(150e-12)
    with pytest.raises(MeasurementError):
        measure.data_delay(time, late, early, 1e-9, 9e-9, 3, (50e-12, 300e-12))


def test_data_delay_unrelated_streams_fail():
    time, early = smooth_prbs(0.0)
    noise = np.random.default_rng(7).standard_normal(time.size)
    with pytest.raises(MeasurementError):
        measure.data_delay(time, early, noise, 1e-9, 9e-9, 3, (50e-12, 300e-12))


def test_data_delay_garbled_inputs_fail():
    time, early = smooth_prbs(0.0)
    _, late = smooth_prbs(150e-12)
    with pytest.raises(MeasurementError):
        measure.data_delay(time, early, late[:-5], 1e-9, 9e-9, 3, (50e-12, 300e-12))
    with pytest.raises(MeasurementError):
        measure.data_delay(time, early, None, 1e-9, 9e-9, 3, (50e-12, 300e-12))
    with pytest.raises(MeasurementError):
        measure.data_delay(time, early, late, 1e-9, 20e-9, 3, (50e-12, 300e-12))
    with pytest.raises(MeasurementError):
        measure.data_delay(time, early, late, 1e-9, 9e-9, 0, (50e-12, 300e-12))


def test_swing_pp():
    time = np.linspace(0.0, 1e-9, 1001)
    values = 0.1 * np.sin(2 * np.pi * 4e9 * time) + 0.35
    assert measure.swing_pp(time, values, 0.0, 1e-9) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.swing_pp(time, values, 2e-9, 3e-9)


# ---------------------------------------------------------------------------
# slicer kickback
# ---------------------------------------------------------------------------
KICK_START = 300e-12
KICK_TAU   = 10e-12


def kick_shape(x):
    """Glitch that starts at 0 on its edge, peaks at 1 one KICK_TAU later and decays."""
    x = np.maximum(np.asarray(x, dtype=float), 0.0) / KICK_TAU
    return x * np.exp(1 - x)


def settling(time):
    """Slow settling of a held '1', 80 mV less a tail that falls by about 1 mV over the run."""
    return 0.08 - 0.002 * np.exp(-time / 1e-9)


def kicked(even_kick, odd_kick, duty=0.5, cycles=10, vdd=0.7, ramp=10e-12, step=0.1e-12):
    """The settling level with a glitch of EVEN_KICK after every rising edge of ck0 and ODD_KICK after every
    rising edge of ck180, which rises one UI after ck0. Both clocks are low before KICK_START. The twin
    run without clocks is the settling level alone, on a coarser time grid."""
    period = 2 * UI
    time = np.arange(0.0, KICK_START + cycles * period + UI, step)
    even_rises = KICK_START + ramp + period * np.arange(cycles)
    odd_rises = even_rises + UI

    def clock(rises):
        corners = [(time[0], 0.0)]
        for rise in rises:
            fall = rise + duty * period
            corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
        corners.append((time[-1], 0.0))
        return np.interp(time, *zip(*corners))

    def disturbance(at):
        return (even_kick * kick_shape(at[:, None] - even_rises[None, :]).sum(axis=1)
                + odd_kick * kick_shape(at[:, None] - odd_rises[None, :]).sum(axis=1))

    twin_time = np.linspace(0.0, time[-1], 2001)
    waves = {"time": time, "v_diff": settling(time) + disturbance(time), "reference_time": twin_time,
             "reference": settling(twin_time), "clocks": [clock(even_rises), clock(odd_rises)],
             "threshold": vdd / 2, "start": KICK_START, "skipped": 4, "count": 12}
    instants = np.sort(np.concatenate([even_rises, odd_rises]))
    return waves, instants, disturbance


def test_kickback_known_answer():
    waves, instants, disturbance = kicked(0.025, -0.010)
    found = measure.kickback(**waves)
    expected = np.abs(disturbance(instants[4:16])).max()
    assert expected == pytest.approx(0.025 * kick_shape(UI), rel=0.02)
    assert found.sampled == pytest.approx(expected, rel=1e-3)
    assert found.peak == pytest.approx(0.025, rel=0.01)
    assert found.instants == 12
    assert found.before < 1e-6


@pytest.mark.parametrize("even_kick, odd_kick", [(0.025, -0.010), (-0.010, 0.025), (-0.025, 0.010)])
def test_kickback_takes_the_worst_phase_in_either_order(even_kick, odd_kick):
    waves, _, _ = kicked(even_kick, odd_kick)
    residue = max(abs(even_kick), abs(odd_kick)) * kick_shape(UI)
    for clocks in (waves["clocks"], waves["clocks"][::-1]):
        found = measure.kickback(**(waves | {"clocks": clocks}))
        assert found.sampled == pytest.approx(residue, rel=0.02)
        assert found.peak == pytest.approx(max(abs(even_kick), abs(odd_kick)), rel=0.01)


def test_kickback_samples_on_rising_edges():
    # At 30 % duty the falling edges sit 37.5 ps after the rising ones, where the glitch is about ten times
    # larger than one UI after it.
    waves, instants, disturbance = kicked(0.025, 0.025, duty=0.3)
    found = measure.kickback(**waves)
    assert found.sampled == pytest.approx(np.abs(disturbance(instants[4:16])).max(), rel=1e-3)
    assert found.sampled < 0.025 * kick_shape(0.3 * 2 * UI) / 4


def test_kickback_leaves_out_the_first_instants():
    waves, instants, _ = kicked(0.010, 0.010)
    waves["v_diff"] = waves["v_diff"] + 0.05 * np.exp(-((waves["time"] - instants[1]) / 5e-12) ** 2)
    assert measure.kickback(**waves).sampled == pytest.approx(0.010 * kick_shape(UI), rel=0.02)
    assert measure.kickback(**(waves | {"skipped": 0})).sampled == pytest.approx(0.05, rel=0.01)


def test_kickback_refuses_a_reference_that_is_not_the_twin():
    waves, _, _ = kicked(0.025, -0.010)
    with pytest.raises(MeasurementError):
        measure.kickback(**(waves | {"reference": waves["reference"] + 1e-3}))
    with pytest.raises(MeasurementError):
        measure.kickback(**(waves | {"reference": np.full_like(waves["reference"], 0.08)}))


def test_kickback_garbled_inputs_fail():
    waves, _, _ = kicked(0.025, -0.010)
    ck0, ck180 = waves["clocks"]
    flat = np.zeros_like(ck0)
    holed = waves["v_diff"].copy()
    holed[4000] = np.nan
    early = np.roll(ck0, -int(200e-12 / 0.1e-12))
    short = waves["reference_time"] < waves["time"][-1] - 1e-12
    cases = [
        {"clocks": [flat, flat]},
        {"v_diff": holed},
        {"v_diff": waves["v_diff"][:-3]},
        {"clocks": [ck0, ck180[:-3]]},
        {"clocks": [early, ck180]},
        {"clocks": None},
        {"clocks": ck0},
        {"clocks": []},
        {"count": 20},
        {"count": 0},
        {"start": 5e-9},
        {"reference": None},
        {"reference_time": waves["reference_time"][short], "reference": waves["reference"][short]},
        {"reference": np.where(np.arange(waves["reference"].size) == 30, np.nan, waves["reference"])},
    ]
    for case in cases:
        with pytest.raises(MeasurementError):
            measure.kickback(**(waves | case))
