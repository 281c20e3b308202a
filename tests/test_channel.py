# ---------------------------------------------------------------------------
# test_channel.py : channel network, ladder and pulse check
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from channel import ladder, rlgc, verify


# ---------------------------------------------------------------------------
# network
# ---------------------------------------------------------------------------
def test_network_loss_is_14_db_at_8ghz():
    loss = -20 * np.log10(np.abs(rlgc.sdd21(np.array([8e9]))[0]))
    assert loss == pytest.approx(14.0, abs=0.1)


def test_mixed_mode_matches_one_leg_and_does_not_convert():
    freq = np.array([1e9, 8e9])
    pair = rlgc.network(freq)
    assert np.allclose(pair.s[:, 1, 0], rlgc.leg_s21(freq, rlgc.LENGTH))
    assert np.allclose(pair.s[:, 3, 0], 0)          # SCD21
    assert np.allclose(pair.s[:, 1, 2], 0)          # SDC21


def test_loss_rises_with_frequency():
    loss = -20 * np.log10(np.abs(rlgc.sdd21(np.array([1e9, 4e9, 8e9, 16e9]))))
    assert np.all(np.diff(loss) > 0)
    assert loss[3] > 1.5 * loss[2]


def test_length_rejects_silly_targets():
    with pytest.raises(ValueError):
        rlgc.channel_length(0.0)


# ---------------------------------------------------------------------------
# pulse measurement
# ---------------------------------------------------------------------------
def test_ifft_of_a_through_is_half_the_pulse():
    time, value = verify.ifft_pulse(lambda f: np.ones_like(f, dtype=complex))
    assert value.max() == pytest.approx(0.5, abs=0.005)
    above = time[value > 0.25]
    assert above[-1] - above[0] == pytest.approx(verify.PULSE_WIDTH, abs=2e-12)


def test_ifft_delays_a_pure_delay_forward():
    delay = 300e-12
    time, value = verify.ifft_pulse(lambda f: np.exp(-2j * np.pi * f * delay))
    centre = verify.PULSE_START + verify.PULSE_WIDTH / 2
    assert time[np.argmax(value)] == pytest.approx(centre + delay, abs=20e-12)


def test_pulse_error_known_answers():
    time = np.arange(0, 10e-9, 1e-12)
    reference = np.exp(-((time - 3e-9) / 50e-12) ** 2)
    assert verify.pulse_error_pct(time, reference, time, reference) == pytest.approx(0, abs=1e-9)
    assert verify.pulse_error_pct(time, reference, time, 2 * reference) == pytest.approx(100, rel=1e-3)
    assert verify.pulse_error_pct(time, reference, time, -reference) == pytest.approx(200, rel=1e-3)
    bumped = reference + 0.05 * np.exp(-((time - 5e-9) / 50e-12) ** 2)
    assert verify.pulse_error_pct(time, reference, time, bumped) == pytest.approx(5, rel=1e-2)


def test_pulse_error_refuses_garbled_input():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.exp(-((time - 3e-9) / 50e-12) ** 2)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(verify.CheckError):
        verify.pulse_error_pct(time, value, time, broken)
    with pytest.raises(verify.CheckError):
        verify.pulse_error_pct(time, value, time[:-1], value)
    with pytest.raises(verify.CheckError):
        verify.pulse_error_pct(time[:2000], value[:2000], time, value)
    with pytest.raises(verify.CheckError):
        verify.pulse_error_pct(time, np.zeros_like(time), time, value)


# ---------------------------------------------------------------------------
# ladder in ngspice
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ladder_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    ladder.write_ladder(folder / "channel.sp")
    return folder


def test_ladder_loss_in_ngspice(ladder_folder):
    loss = -20 * np.log10(np.abs(verify.ladder_ac(ladder_folder, [8e9])[0]))
    print(f"ladder loss at 8 GHz = {loss:.3f} dB")
    assert loss == pytest.approx(14.0, abs=0.1)


def test_ladder_pulse_matches_ifft_of_network(ladder_folder):
    time, value = verify.ladder_pulse(ladder_folder)
    reference_time, reference = verify.ifft_pulse(rlgc.sdd21)
    error = verify.pulse_error_pct(reference_time, reference, time, value)
    print(f"pulse error = {error:.3f} % of {reference.max() * 1e3:.1f} mV")
    assert error < verify.PULSE_TOLERANCE_PCT
