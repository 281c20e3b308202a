# ---------------------------------------------------------------------------
# test_tx.py : bench transmitter
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import tx


# ---------------------------------------------------------------------------
# PRBS7
# ---------------------------------------------------------------------------
def test_prbs7_period_and_weight():
    bits = tx.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    for shorter in (1, 7, 63, 126):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shorter))


def test_prbs7_first_bits_from_all_ones():
    assert tx.prbs7(16).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_follows_its_recurrence_from_another_seed():
    bits = tx.prbs7(200, seed=0x35)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert not np.array_equal(bits[:20], tx.prbs7(20)[:20])


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, "7f", True])
def test_prbs7_refuses_bad_seeds(seed):
    with pytest.raises(ValueError):
        tx.prbs7(10, seed=seed)


def test_prbs7_refuses_bad_counts():
    with pytest.raises(ValueError):
        tx.prbs7(-1)
    with pytest.raises(ValueError):
        tx.prbs7(2.5)


# ---------------------------------------------------------------------------
# waveform
# ---------------------------------------------------------------------------
def levels_at_centres(stim):
    return np.interp(stim.centres, stim.time, stim.differential)


def test_deemphasis_is_2_db_below_the_transition():
    stim = tx.stimulus(127)
    level = np.abs(levels_at_centres(stim))
    changed = np.flatnonzero(np.diff(stim.bits) != 0) + 1
    held = np.flatnonzero(np.diff(stim.bits) == 0) + 1
    transition, steady = level[changed].mean(), level[held].mean()
    assert 20 * np.log10(steady / transition) == pytest.approx(-2.0, abs=0.01)
    assert np.ptp(level[changed]) < 1e-9 and np.ptp(level[held]) < 1e-9


def test_transition_swing_is_1_6_vppd_open_circuit():
    stim = tx.stimulus(127)
    level = levels_at_centres(stim)
    changed = np.flatnonzero(np.diff(stim.bits) != 0) + 1
    assert np.max(level[changed]) - np.min(level[changed]) == pytest.approx(1.6, abs=1e-9)
    assert np.all(np.sign(level[1:]) == 2 * stim.bits[1:] - 1)


def test_edges_are_20_ps_from_20_to_80_percent():
    stim = tx.stimulus(40)
    fine = np.arange(stim.time[0], stim.time[-1], 0.05e-12)
    wave = np.interp(fine, stim.time, stim.differential)
    index = np.flatnonzero(np.diff(stim.bits) != 0)[2] + 1
    before, after = levels_at_centres(stim)[index - 1], levels_at_centres(stim)[index]
    window = (fine > stim.centres[index - 1]) & (fine < stim.centres[index])
    fraction = (wave[window] - before) / (after - before)
    times = fine[window]
    rise = times[np.argmax(fraction >= 0.8)] - times[np.argmax(fraction >= 0.2)]
    assert rise == pytest.approx(20e-12, abs=0.2e-12)


def test_starts_at_zero_and_times_bit_centres():
    stim = tx.stimulus(20, lead_in=1e-9)
    early = stim.time < 1e-9 - 17e-12
    assert np.all(stim.differential[early] == 0)
    assert stim.centres[0] == pytest.approx(1e-9 + tx.UI / 2)
    assert np.allclose(np.diff(stim.centres), tx.UI)
    assert np.allclose(stim.positive - stim.negative, stim.differential)


def test_pwl_files_round_trip(tmp_path):
    stim = tx.stimulus(30)
    paths = tx.write_pwl(stim, tmp_path)
    positive = np.loadtxt(paths["p"])
    negative = np.loadtxt(paths["n"])
    assert np.allclose(positive[:, 1] - negative[:, 1], stim.differential, atol=1e-6)
    assert np.all(np.diff(positive[:, 0]) > 0)
    sent = np.loadtxt(paths["bits"])
    assert np.array_equal(sent[:, 0], stim.bits)


def test_garbled_settings_raise():
    with pytest.raises(ValueError):
        tx.stimulus(10, edge_2080=50e-12)
    with pytest.raises(ValueError):
        tx.stimulus(10, swing_vppd=-0.8)
    with pytest.raises(ValueError):
        tx.deemphasis_taps(-2)
    with pytest.raises(ValueError):
        tx.pwl_pairs([0, 1e-12, 1e-12], [0, 1, 2])
    with pytest.raises(ValueError):
        tx.pwl_pairs([0, 1e-12], [0])


def test_prbs7_agrees_with_the_lane_checker():
    from freda import measure
    assert np.array_equal(tx.prbs7(300, seed=0x51), measure.prbs7(300, seed=0x51))


def test_pwl_file_plays_in_ngspice(tmp_path):
    from freda import spice
    stim = tx.stimulus(8, lead_in=0.2e-9)
    paths = tx.write_pwl(stim, tmp_path)
    probe = stim.centres[3]
    deck = f"""* PWL file playback
{tx.file_source('txp', 'a', paths['p'])}
{tx.file_source('txn', 'b', paths['n'])}
Ra a 0 1k
Rb b 0 1k
.control
tran 1p {stim.time[-1]:.6e}
let vdiff = v(a) - v(b)
meas tran vd find vdiff at={probe:.6e}
.endc
.end
"""
    log = spice.run(deck, "pwl_file", tmp_path)
    expected = np.interp(probe, stim.time, stim.differential)
    assert spice.measures(log, ["vd"])["vd"] == pytest.approx(expected, abs=1e-4)


# ---------------------------------------------------------------------------
# sources without breakpoints
# ---------------------------------------------------------------------------
def test_corner_source_plays_the_pwl_corners_with_fewer_time_points(tmp_path):
    from freda import spice
    stim = tx.stimulus(24, lead_in=0.2e-9)
    probes = [stim.centres[5], stim.centres[11] - tx.UI / 2 + 5e-12, stim.centres[20]]
    results = {}
    for kind, source in (("pwl", tx.pwl_source), ("corner", tx.corner_source)):
        name = "vtx" if kind == "pwl" else "btx"
        deck = "\n".join([f"* {kind} source", source(name, "a", "0", stim.time, stim.differential),
                          "Ra a b 50", "Cb b 0 100f", ".control", f"tran 2p {stim.time[-1]:.6e}",
                          *[f"meas tran v{index} find v(a) at={at:.6e}" for index, at in enumerate(probes)],
                          "rusage all", ".endc", ".end", ""])
        log = spice.run(deck, kind, tmp_path)
        points = float(spice.measures(log, ["Transient timepoints"])["Transient timepoints"])
        results[kind] = (spice.measures(log, [f"v{index}" for index in range(3)]), points)
    for index, at in enumerate(probes):
        expected = np.interp(at, stim.time, stim.differential)
        assert results["corner"][0][f"v{index}"] == pytest.approx(expected, abs=1e-4)
        assert results["pwl"][0][f"v{index}"] == pytest.approx(expected, abs=1e-4)
    assert results["corner"][1] < 0.95 * results["pwl"][1]


def test_corner_source_lines():
    text = tx.corner_source("bsp", "sp", "0", [0.0, 1e-11, 3e-11], [0.0, 0.2, -0.2])
    assert text.splitlines() == ["bsp sp 0 v=pwl(time,", "+ 0.000000e+00,0.000000,", "+ 1.000000e-11,0.200000,",
                                 "+ 3.000000e-11,-0.200000)"]
    with pytest.raises(ValueError):
        tx.corner_source("bsp", "sp", "0", [0.0, 2e-11, 1e-11], [0.0, 0.2, 0.1])


def test_clock_corners_follow_the_pulse():
    time, level = tx.clock_corners(10e-12, 125e-12, 25e-12, 37.5e-12, 261e-12)
    rising = time[1:][np.diff(level) > 0] - 25e-12
    falling = time[1:][np.diff(level) < 0] - 25e-12
    assert rising == pytest.approx([10e-12, 135e-12, 260e-12], abs=1e-18)
    assert falling == pytest.approx([72.5e-12, 197.5e-12, 322.5e-12], abs=1e-18)
    assert level[0] == 0 and set(level) == {0.0, 1.0}
    _, inverted = tx.clock_corners(10e-12, 125e-12, 25e-12, 37.5e-12, 261e-12, low_first=False)
    assert np.array_equal(inverted, 1 - level)


def test_clock_corners_hold_a_late_clock_low_and_refuse_a_bad_pulse():
    time, level = tx.clock_corners(1e-9, 125e-12, 25e-12, 37.5e-12, 0.5e-9)
    assert time.tolist() == [0.0, 0.5e-9] and level.tolist() == [0.0, 0.0]
    with pytest.raises(ValueError):
        tx.clock_corners(0.0, 125e-12, 50e-12, 37.5e-12, 1e-9)
    with pytest.raises(ValueError):
        tx.clock_corners(0.0, 125e-12, 25e-12, 37.5e-12, 0.0)
