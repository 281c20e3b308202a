# ---------------------------------------------------------------------------
# test_lane.py : lane bench bit comparison and word capture
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import lane
from freda import measure, tx


# ---------------------------------------------------------------------------
# compare
# ---------------------------------------------------------------------------
def _sent():
    return tx.prbs7(lane.FLIGHT_BITS + lane.CHECKED_BITS + lane.TAIL_BITS)


def test_compare_counts_no_errors_on_a_shifted_copy():
    sent = _sent()
    received = sent[40:200].copy()
    assert lane.compare(received, sent) == (0, lane.CHECKED_BITS)


def test_compare_counts_flips_inside_the_checked_bits_only():
    sent = _sent()
    received = sent[40:200].copy()
    received[lane.FLIGHT_BITS - 40 + 3] ^= 1          # checked bit
    received[lane.FLIGHT_BITS - 40 + 10] ^= 1         # checked bit
    received[lane.FLIGHT_BITS - 40 - 5] ^= 1          # before the checked bits
    assert lane.compare(received, sent) == (2, lane.CHECKED_BITS)


def test_compare_refuses_a_stream_that_misses_checked_bits():
    sent = _sent()
    with pytest.raises(measure.MeasurementError):
        lane.compare(sent[70:210], sent)


def test_compare_refuses_garbled_input():
    sent = _sent()
    with pytest.raises(measure.MeasurementError):
        lane.compare(np.array([]), sent)


# ---------------------------------------------------------------------------
# word capture
# ---------------------------------------------------------------------------
def _waves(words, vdd=0.7, period=500e-12):
    """din outputs that hold each word for one ck2g period, changing at the falling edge."""
    time = np.arange(0, (len(words) + 1) * period, period / 100)
    slot = np.minimum((time // period).astype(int), len(words) - 1)
    waves = {"time": time, "v(ck2g)": np.where((time % period) < period / 2, 0.0, vdd)}
    for bit in range(8):
        waves[f"v(din{bit})"] = vdd * np.array([words[index][bit] for index in slot], dtype=float)
    return waves


def test_received_bits_keeps_din_order_and_start():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 0, 0, 1, 0, 1, 0]]
    waves = _waves(words)
    bits = lane.received_bits(waves, 0.7, start=0.0)
    assert list(bits[:8]) == words[0] and list(bits[8:16]) == words[1]
    later = lane.received_bits(waves, 0.7, start=600e-12)
    assert list(later[:8]) == words[1]


# ---------------------------------------------------------------------------
# clock placement
# ---------------------------------------------------------------------------
def _data_wave(latency, bits):
    """BITS at +-0.1 V, each peaking LATENCY after its start at the transmitter, joined linearly between the
    peaks, so the eye is highest exactly at the peaks."""
    time = np.arange(0.0, lane.LEAD_IN + latency + (bits.size + 4) * lane.UI, 1e-12)
    peaks = lane.LEAD_IN + latency + np.arange(bits.size) * lane.UI
    return time, np.interp(time, peaks, np.where(bits > 0, 0.1, -0.1), left=0.0, right=0.0)


@pytest.mark.parametrize("guess_ui", [-1.75, -1.0, 0.0, 0.6, 1.5])
def test_best_alignment_finds_the_centre_from_a_guess_within_two_ui(guess_ui):
    bits = tx.prbs7(lane.PHASE_BITS)
    latency = 2.5e-9
    time, wave = _data_wave(latency, bits)
    centre, found = lane.best_alignment(time, wave, bits, latency + guess_ui * lane.UI)
    assert abs(centre - latency) < 3e-12
    assert found.height > 0.19
    assert found.width > 0.6


def test_best_alignment_sees_a_late_stream_as_late():
    bits = tx.prbs7(lane.PHASE_BITS)
    time, wave = _data_wave(2.5e-9 + lane.UI, bits)
    centre, _ = lane.best_alignment(time, wave, bits, 2.5e-9)
    assert abs(centre - (2.5e-9 + lane.UI)) < 3e-12


def test_best_alignment_refuses_a_garbled_wave():
    bits = tx.prbs7(lane.PHASE_BITS)
    time, wave = _data_wave(2.5e-9, bits)
    wave[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        lane.best_alignment(time, wave, bits, 2.5e-9)
