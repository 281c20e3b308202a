# ---------------------------------------------------------------------------
# test_model_blocks.py : measurements on the model's block runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import slicing, spice, tx
from model import characterise, decks, evaluate, eye, link, offsets

PERIOD = 250e-12
SMALL_BIAS = """.subckt bias iref clk i_ctle i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 i_edac i_rep_in vfoot vdd vss
NMn1 vbn vbn vss vss nmos_lvt l=20n nfin=2
NMsw1 vs ph1 sc vss nmos_lvt l=20n nfin=16
NMsw2 sc ph2 vss vss nmos_lvt l=20n nfin=16
Csc sc vss {112f*cscale} m=1
Cw9 sc vss {0.15f*cscale} m=1
NMfd vfoot vfoot vss vss nmos_lvt l=20n nfin=48
.ends
.subckt dcell inp inn outp outn k0 k1 k2 k3 k4 k5 vfoot vdd vss
NMFOOT vssv vfoot vss vss nmos_lvt l=20n nfin=480
.ends
"""


# ---------------------------------------------------------------------------
# delay from AC
# ---------------------------------------------------------------------------
def test_phase_delay_of_a_known_delay():
    freq = np.arange(1, 201) * 200e6
    assert characterise.phase_delay_ps(freq, np.exp(-2j * np.pi * freq * 62.5e-12)) == pytest.approx(62.5)


def test_phase_delay_refuses_a_missing_point_and_garbled_data():
    freq = np.arange(1, 201) * 210e6
    with pytest.raises(characterise.CharacterisationError):
        characterise.phase_delay_ps(freq, np.exp(-2j * np.pi * freq * 50e-12))
    freq = np.arange(1, 201) * 200e6
    broken = np.exp(-2j * np.pi * freq * 50e-12)
    broken[3] = np.nan
    with pytest.raises(characterise.CharacterisationError):
        characterise.phase_delay_ps(freq, broken)


def test_cell_gain_check_refuses_a_latched_cell():
    assert characterise.cell_gain_check("ok", np.array([10 ** (0.78 * 3 / 20)]), 3) == pytest.approx(0.78)
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_gain_check("latched", np.array([10 ** (-12 * 3 / 20)]), 3)


def test_gain_step_check_refuses_a_second_solution_at_one_code():
    codes = (0, 16, 32, 48, 63)
    ramp = [-0.09, -0.061, -0.033, -0.005, 0.02]
    assert characterise.gain_step_check("ok", codes, ramp) == pytest.approx(ramp)
    for gains in ([0.769, 0.769, 0.769, 0.625, 0.768], [0.625, 0.769, 0.769, 0.769, 0.768]):
        with pytest.raises(characterise.CharacterisationError):
            characterise.gain_step_check("second", codes, gains)


def test_same_gain_check_finds_one_latched_run_in_either_place():
    assert characterise.same_gain_check("ok", [0.776] * 10) == pytest.approx([0.776] * 10)
    for index in (0, 9):
        gains = [0.769] * 10
        gains[index] = 0.577
        with pytest.raises(characterise.CharacterisationError):
            characterise.same_gain_check("latched", gains)
    with pytest.raises(characterise.CharacterisationError):
        characterise.same_gain_check("garbled", [0.769, float("nan"), 0.769])


def test_fast_first_runs_again_only_when_the_measurement_refuses(monkeypatch):
    options_run = []
    monkeypatch.setattr(characterise, "run_ac", lambda text, name, folder: text)

    def deck(options):
        options_run.append(options)
        return " ".join(options)

    answers = iter([characterise.CharacterisationError("step"), 42])

    def measured():
        answer = next(answers)
        if isinstance(answer, Exception):
            raise answer
        return answer

    log, value = characterise.fast_first(deck, "line", ".", measured)
    assert value == 42 and options_run == [characterise.FAST_OP, ()] and log == ""
    options_run.clear()
    assert characterise.fast_first(deck, "line", ".", lambda: 7)[1] == 7 and options_run == [characterise.FAST_OP]

    def refuse():
        raise characterise.CharacterisationError("step")

    with pytest.raises(characterise.CharacterisationError):
        characterise.fast_first(deck, "line", ".", refuse)


def test_interpolated_delays_cover_every_code():
    delays = characterise.interpolated((0, 32, 63), (40.0, 56.0, 71.5))
    assert len(delays) == 64 and delays[16] == pytest.approx(48.0) and delays[63] == pytest.approx(71.5)


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def test_code_levels():
    assert decks.delay_levels(37) == {"k0": 1, "k1": 0, "k2": 1, "k3": 0, "k4": 0, "k5": 1}
    assert decks.tap_levels(2, -5) == {"t2s": 1, "t2m0": 1, "t2m1": 0, "t2m2": 1, "t2m3": 0}
    assert decks.tap_levels(3, 6) == {"t3s": 0, "t3m0": 0, "t3m1": 1, "t3m2": 1, "t3m3": 0}
    for call in (lambda: decks.delay_levels(64), lambda: decks.tap_levels(1, 3), lambda: decks.tap_levels(0, 16),
                 lambda: decks.ctle_levels(True)):
        with pytest.raises(decks.DeckError):
            call()


def test_every_line_cell_takes_its_bias_from_the_hookup():
    lines, vfoot = decks.bias_hookup(SMALL_BIAS, ["i_ctle"], footers_absent=2)
    instance = next(line for line in lines if line.startswith("xbias "))
    assert vfoot == "vfoot" and " vfoot " in instance and instance.endswith(" bias_ac")
    assert " i_ctle " in instance and " o_i_tap0 " in instance
    assert any(line.startswith("nd_i_tap0 o_i_tap0") for line in lines)
    assert not any(line.startswith("nd_i_ctle") for line in lines)
    assert sum(line.startswith("nfoot_absent") and "nfin=480" in line for line in lines) == 2
    with pytest.raises(decks.DeckError):
        decks.bias_hookup(SMALL_BIAS, ["i_nothing"], footers_absent=0)


def test_ctle_swing_deck_drives_the_line_front(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SMALL_BIAS.replace("NMFOOT vssv", "NMNTAp an inp vssv vss nmos_lvt l=20n nfin=6\n"
                                          "NMNTBp bn ap vssv vss nmos_lvt l=20n nfin=6\n"
                                          "NMSa plate k0 vss vss nmos_lvt l=20n nfin=1\nNMFOOT vssv"))
    stimulus = tx.stimulus(8, lead_in=0.1e-9)
    text = decks.ctle_transient_deck("header.spice", netlist, 5, stimulus, 3e-9, "channel.sp", 37, 0.41)
    lines = text.splitlines()
    assert ".include channel.sp" in lines
    assert "xctle inp inn ctlep ctlen c0 c1 c2 i_ctle vdd 0 ctle" in lines
    assert {"vc0 c0 0 {vdd}", "vc1 c1 0 {0}", "vc2 c2 0 {vdd}"} <= set(lines)
    assert {"vt0s t0s 0 {0}", "vt0m0 t0m0 0 {vdd}", "vt0m3 t0m3 0 {vdd}", "vt2m0 t2m0 0 {0}"} <= set(lines)
    assert "vk0 k0 0 pwl(0 0 10p 0 30p {1*vdd})" in lines and "vk1 k1 0 pwl(0 0 10p 0 30p {0*vdd})" in lines
    assert any(line.startswith("xcell1 line0p line0n line1p line1n k0 k1 k2 t1 ") for line in lines)
    assert any(line.startswith("xcell2 line1p line1n line2p line2n k0 k1 k2 t1 ") for line in lines)
    assert any(line.startswith("xcode k3 k4 k5 t1 ") and line.endswith(" dcode") for line in lines)
    for tap in range(3):
        assert any(line.startswith(f"xtap{tap} line{tap}p line{tap}n sump sumn") for line in lines)
    assert "rsensep line1p linebias {2meg*rscale}" in lines
    assert not any(line.startswith("nbias") for line in lines)
    # cell 3's input transconductors after cell 2, none on the line input
    assert sum("nfin=6" in line and line.startswith("ncell3") for line in lines) == 4
    assert not any(line.split()[:1] and line.split()[0].startswith("ncell") and " line0" in line for line in lines)
    assert sum(line.startswith("nfoot_absent") for line in lines) == 4
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert "v(line0p)=0.4100" in nodesets and "v(xcell2.an)=0.4100" in nodesets and "v(xcell1.plate)=0" in nodesets
    assert "tran 2.000e-12 3.0000e-09" in lines
    assert any(line.startswith("wrdata ") and "v(line0p)-v(line0n)" in line for line in lines)
    with pytest.raises(decks.DeckError):
        decks.ctle_transient_deck("header.spice", netlist, 8, stimulus, 3e-9, "channel.sp", 37, 0.41)
    with pytest.raises(decks.DeckError):
        decks.ctle_transient_deck("header.spice", netlist, 5, stimulus, 3e-9, "channel.sp", 64, 0.41)


def test_cell_follows_refuses_a_latched_or_silent_cell():
    time = np.arange(0, 4e-9, 1e-12)
    before = 0.18 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    characterise.cell_follows(time, before, 0.7 * before, 1e-9)
    characterise.cell_follows(time, before, -0.7 * before + 0.02, 1e-9)
    for after in (0.7 * before + 0.2, 0.01 * before, np.full_like(time, -0.3)):
        with pytest.raises(characterise.CharacterisationError):
            characterise.cell_follows(time, before, after, 1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_follows(time, before, 0.7 * before, 5e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_follows(time[:-1], before, before, 1e-9)


@pytest.mark.parametrize("first, later", [(0.16, 0.19), (0.21, 0.15)])
def test_cell_saturation_keeps_cell_one_apart(first, later):
    fits = []
    for shift in (-0.004, 0.0, 0.003):
        fits += [first + shift, later - shift, later + shift / 2]
    levels = characterise.cell_saturation(fits)
    assert levels[0] == pytest.approx(first, abs=1e-12)
    assert levels[1:] == [pytest.approx(later, abs=2e-3)] * 3


def test_cell_saturation_refuses_garbled_fits():
    for fits in ([0.18] * 8, [0.18] * 8 + [np.nan], [0.18] * 8 + [-0.1]):
        with pytest.raises(characterise.CharacterisationError):
            characterise.cell_saturation(fits)


# ---------------------------------------------------------------------------
# comparators
# ---------------------------------------------------------------------------
def ramp_trace(offset, hysteresis, cycles=20, span=12e-3, latency=0):
    """Decision of a comparator with OFFSET and HYSTERESIS on the bench's ramp, read LATENCY cycles late."""
    step = PERIOD / 50
    time = np.arange(int((offsets.WARMUP + 2 * cycles + 1) * PERIOD / step)) * step
    begin = offsets.WARMUP * PERIOD
    rising = np.clip((time - begin) / (cycles * PERIOD), 0, 1)
    falling = np.clip((time - begin - cycles * PERIOD) / (cycles * PERIOD), 0, 1)
    level = -span + 2 * span * rising - 2 * span * falling
    edges = (offsets.WARMUP + np.arange(2 * cycles + 1)) * PERIOD
    state, decided = False, []
    for edge in edges:
        seen = np.interp(edge, time, level)
        if seen > offset + hysteresis / 2:
            state = True
        elif seen < offset - hysteresis / 2:
            state = False
        decided.append(state)
    decided = np.array([False] * latency + decided)[:edges.size]
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 1)
    q = np.where(decided[index], 0.7, 0.0)
    return time, level, q, 0.7 - q


@pytest.mark.parametrize("offset, hysteresis", [(2.4e-3, 0.0), (-3.1e-3, 0.0), (1.0e-3, 6e-3), (-1.0e-3, 6e-3)])
def test_switching_points_find_offset_and_hysteresis(offset, hysteresis):
    up, down = offsets.switching_points(*ramp_trace(offset, hysteresis), PERIOD, 20)
    assert (up + down) / 2 == pytest.approx(offset, abs=0.7e-3)
    assert up - down == pytest.approx(hysteresis, abs=1.3e-3)


def test_switching_points_refuse_an_offset_outside_the_ramp():
    with pytest.raises(offsets.OffsetError):
        offsets.switching_points(*ramp_trace(20e-3, 0.0), PERIOD, 20)


def test_switching_points_refuse_a_garbled_trace():
    time, level, q, qb = ramp_trace(0.0, 0.0)
    with pytest.raises(offsets.OffsetError):
        offsets.switching_points(time, level[:-5], q, qb, PERIOD, 20)
    q = q.copy()
    q[100] = np.nan
    with pytest.raises(offsets.OffsetError):
        offsets.switching_points(time, level, q, qb, PERIOD, 20)


def test_comparator_offsets_run_the_ramp_at_the_given_step(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pd ckp ckn inp inn q qb vdd vss\nNM1 q inp vss vss nmos_lvt l=20n nfin=4\n.ends\n")
    decks_run = {}

    def run(text, name, folder):
        decks_run[name] = text
        columns = []
        for offset in (1.8e-3, -2.4e-3):
            time, *vectors = ramp_trace(offset, 0.0)
            columns += [column for vector in vectors for column in (time, vector)]
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack(columns))
        return "freda_run_complete"

    monkeypatch.setattr(offsets.spice, "run", run)
    found, hysteresis = offsets.comparator_offsets("header.spice", netlist, "pd", [1, 2], PERIOD, tmp_path, 12e-3,
                                                   20, step=2e-12)
    assert "tran 2.000e-12 1.0500e-08" in decks_run["pd_offset_0"].splitlines()
    assert found == pytest.approx([1.8e-3, -2.4e-3], abs=0.7e-3)
    assert hysteresis == pytest.approx([0.0, 0.0], abs=1.3e-3)
    offsets.comparator_offsets("header.spice", netlist, "pd", [1, 2], PERIOD, tmp_path, 12e-3, 20)
    assert "tran 1.000e-12 1.0500e-08" in decks_run["pd_offset_0"].splitlines()
    with pytest.raises(spice.SimulationError):
        offsets.comparator_offsets("header.spice", netlist, "pd", [1, 2, 3], PERIOD, tmp_path, 12e-3, 20)


def test_tap_offset_deck_starts_with_the_fast_operating_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SMALL_BIAS)
    text = decks.tap_offset_deck("header.spice", netlist, lambda cell, name, seed: "", (-2, 15, 0, 0, 1), [3])
    control = text.split(".control\n")[1].splitlines()
    assert control[:3] == ["option noopiter", "option gminfactor=100", "op"]
    assert "print offset3" in control


def test_swing_transients_take_their_steps(tmp_path, monkeypatch):
    decks_run = {}

    def run(text, name, folder):
        decks_run[name] = text
        raise spice.SimulationError("stopped after the deck")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(SMALL_BIAS.replace("NMFOOT vssv", "NMNTAp an inp vssv vss nmos_lvt l=20n nfin=6\n"
                                          "NMNTBp bn ap vssv vss nmos_lvt l=20n nfin=6\nNMFOOT vssv"))
    monkeypatch.setattr(characterise.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        characterise.ctle_transient("header.spice", netlist, tmp_path, 37, 0.41)
    assert any(line.startswith("tran 2.000e-12 ") for line in decks_run["ctle_swing"].splitlines())
    with pytest.raises(spice.SimulationError):
        characterise.replica_transient("header.spice", netlist, 37, tmp_path)
    assert "tran 2.000e-12 1.0000e-09" in decks_run["replica_transient"].splitlines()


def test_mismatch_is_fixed_by_seed_and_scaled_by_fins():
    cell = ".subckt pd a b\nNM1 a b 0 0 nmos_lvt l=20n nfin=64\nNM2 b a 0 0 nmos_lvt l=20n nfin=1\n.ends"
    first, again = offsets.with_mismatch(cell, "pd_s1", 1), offsets.with_mismatch(cell, "pd_s1", 1)
    assert first == again and first.startswith(".subckt pd_s1 a b")
    shifts = [float(line.split("delvtrand=")[1]) for line in first.splitlines() if "delvtrand" in line]
    assert len(shifts) == 2
    draws = np.random.default_rng(1).normal(0, slicing.SIGMA_ONE_FIN, 2) / np.sqrt([64, 1])
    assert shifts == pytest.approx(draws, rel=1e-5)
    with pytest.raises(spice.SimulationError):
        offsets.with_mismatch(".subckt pd a b\nR1 a b 1k\n.ends", "pd_s1", 1)


# ---------------------------------------------------------------------------
# tap timing and threshold code
# ---------------------------------------------------------------------------
def gaussian_rows(peaks):
    time = np.arange(4096) * link.UI / 32
    return time, np.array([np.exp(-((time - peak) / 20e-12) ** 2) for peak in peaks])


@pytest.mark.parametrize("late", [1, 3])
def test_tap_timing_finds_the_worst_tap(late):
    peaks = [1e-9 + k * 62.5e-12 for k in range(5)]
    peaks[late] += 9.375e-12
    worst, errors = evaluate.tap_timing(*gaussian_rows(peaks))
    assert worst == pytest.approx(0.15, abs=0.005)
    assert int(np.argmax(np.abs(errors))) == late


def test_tap_timing_sign_of_an_early_tap():
    peaks = [1e-9 + k * 62.5e-12 for k in range(5)]
    peaks[2] -= 6.25e-12
    _, errors = evaluate.tap_timing(*gaussian_rows(peaks))
    assert errors[2] == pytest.approx(-6.25e-12, abs=0.3e-12)


def test_peak_time_refuses_a_peak_at_the_edge():
    time = np.arange(100) * 1e-12
    with pytest.raises(eye.EyeError):
        evaluate.peak_time(time, time)


# ---------------------------------------------------------------------------
# link
# ---------------------------------------------------------------------------
def test_resample_keeps_a_delay_and_a_gain():
    freq = np.arange(1, 201) * 200e6
    grid, _, _ = link.fine_grid()
    response = 0.5 * np.exp(-2j * np.pi * freq * 80e-12)
    found = link.resample(freq, response, grid)
    inside = (grid > 0) & (grid < 40e9)
    assert np.allclose(found[inside], 0.5 * np.exp(-2j * np.pi * grid[inside] * 80e-12), atol=1e-6)
    assert found[0] == pytest.approx(0.5) and found[grid > 40e9].max() == 0


def test_resample_refuses_garbled_input():
    with pytest.raises(link.LinkError):
        link.resample([1e9, 2e9, 1.5e9, 3e9], np.ones(4), link.fine_grid()[0])
    with pytest.raises(link.LinkError):
        link.complex_array([[1.0, 2.0, 3.0]], "broken")


def test_matched_load_takes_half_the_source_at_low_frequency():
    grid, _, _ = link.fine_grid()
    gain = link.pad_voltage(grid[:3], np.full(3, link.SOURCE_OHM, dtype=complex))
    # the channel's DC resistance takes a few percent more
    assert 0.40 < abs(gain[1]) < 0.5


def test_source_pulse_area_is_one_bit():
    grid, step, count = link.fine_grid()
    pulse = np.fft.irfft(link.source_pulse(grid), count) / step
    assert np.sum(pulse) * step == pytest.approx(0.8 * link.UI, rel=1e-6)
    assert np.max(pulse) == pytest.approx(0.8, rel=0.01)
