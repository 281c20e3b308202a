# ---------------------------------------------------------------------------
# test_replica.py : measurements of the bias and replica benches
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import bias
import replica
from freda import views

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 500e-12


# ---------------------------------------------------------------------------
# Bias settling
# ---------------------------------------------------------------------------
def exponential(tau, final=20e-6, start=50e-9, stop=600e-9, ripple=0.0, rising=True):
    time = np.linspace(0, stop, 120001)
    shape = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    signal = final * shape if rising else final * (2 - shape)
    signal = signal + ripple * final * np.sin(2 * np.pi * time / PERIOD)
    return time, signal


def test_period_average_removes_ripple():
    time = np.linspace(0, 20e-9, 4001)
    signal = 3.0 + np.sin(2 * np.pi * time / PERIOD)
    grid, averaged = bias.period_average(time, signal, PERIOD)
    assert grid[0] == pytest.approx(49 * PERIOD / 50)
    assert np.allclose(averaged, 3.0, atol=0.02)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_exponential(rising):
    time, signal = exponential(20e-9, ripple=0.05, rising=rising)
    settle = bias.settle_time(time, signal, PERIOD, 50e-9, 100e-9)
    assert settle == pytest.approx(20e-9 * np.log(100), abs=1.5e-9)


def test_settle_time_scales_with_tau():
    slow = bias.settle_time(*exponential(40e-9), PERIOD, 50e-9, 100e-9)
    fast = bias.settle_time(*exponential(20e-9), PERIOD, 50e-9, 100e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_settle_time_refuses_a_drifting_end():
    time, signal = exponential(200e-9)
    with pytest.raises(ValueError, match="drifting"):
        bias.settle_time(time, signal, PERIOD, 50e-9, 100e-9)


@pytest.mark.parametrize("time, signal", [
    (np.linspace(0, 1e-6, 100), np.ones(99)),
    (np.linspace(0, 1e-6, 100), np.full(100, np.nan)),
    (np.linspace(1e-6, 0, 100), np.ones(100)),
    (np.linspace(0, 0.6e-9, 100), np.ones(100)),
    (np.linspace(0, 1e-6, 100), np.zeros(100)),
])
def test_settle_time_refuses_garbled_input(time, signal):
    with pytest.raises(ValueError):
        bias.settle_time(time, signal, PERIOD, 50e-9, 100e-9)


# ---------------------------------------------------------------------------
# Bias AC view
# ---------------------------------------------------------------------------
SMALL_BIAS = """** sch_path: bias.sch
.subckt bias iref clk i_dl0 vdd vss
*.PININFO iref:I clk:I
NMn2 vbp vbn vs vss nmos_lvt l=20n nfin=8
NMsw1 vs ph1 sc vss nmos_lvt l=20n nfin=16
NMsw2 sc ph2 vss vss nmos_lvt l=20n nfin=16
Csc sc vss {110f*cscale} m=1
Cf vs vss {500f*cscale} m=1
Cw7 sc vss {0.15f*cscale} m=1
Cw8 vs vss {0.15f*cscale} m=1
.ends
"""


def test_ac_view_replaces_switched_capacitor():
    text = views.ac_view(SMALL_BIAS)
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_ac iref clk i_dl0 vdd vss"
    assert "Rsc vs vss {1/(2e+09*110f*cscale)}" in lines
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert names == ["nmn2", "cf", "cw8", "rsc"]
    assert lines[-1] == ".ends bias_ac"


def test_ac_view_value_is_one_over_f_c():
    text = views.ac_view(SMALL_BIAS, frequency=1e9)
    assert "{1/(1e+09*110f*cscale)}" in text


@pytest.mark.parametrize("broken", [
    SMALL_BIAS.replace(".subckt bias ", ".subckt other "),
    SMALL_BIAS.replace("NMsw2", "NMx2"),
    SMALL_BIAS.replace("{110f*cscale}", "110f"),
    SMALL_BIAS.replace("Csc sc", "Cxx sc"),
])
def test_ac_view_refuses_unknown_netlist(broken):
    with pytest.raises(ValueError):
        views.ac_view(broken)


def test_ac_view_of_the_cell():
    text = views.ac_view((ROOT / "build" / "xschem" / "bias.spice").read_text())
    assert text.startswith(".subckt bias_ac iref clk ")
    assert "nmsw" not in text.lower() and " sc " not in text


# ---------------------------------------------------------------------------
# Edges and delays
# ---------------------------------------------------------------------------
def square(time, delay, period=250e-12, edge=10e-12):
    return np.tanh(np.sin(2 * np.pi * (time - delay) / period) * period / (np.pi * edge))


TIME = np.linspace(0, 2.5e-9, 25001)


def test_crossings_of_sine():
    signal = np.sin(2 * np.pi * TIME / 250e-12)
    rises = replica.crossings(TIME, signal)
    falls = replica.crossings(TIME, signal, direction="fall")
    assert rises[:3] == pytest.approx([250e-12, 500e-12, 750e-12], abs=1e-14)
    assert falls[:2] == pytest.approx([125e-12, 375e-12], abs=1e-14)


def test_edge_delay_known_and_swapped():
    reference, delayed = square(TIME, 0), square(TIME, 30e-12)
    assert replica.edge_delay(TIME, reference, delayed, 1e-9) == pytest.approx(30e-12, abs=0.1e-12)
    assert replica.edge_delay(TIME, delayed, reference, 1e-9) == pytest.approx(220e-12, abs=0.1e-12)


def test_edge_delay_with_levels():
    clock = 0.35 + 0.35 * square(TIME, 5e-12)
    data = square(TIME, 17e-12)
    assert replica.edge_delay(TIME, data, clock, 1e-9, 0.0, 0.35) == pytest.approx(238e-12, abs=0.1e-12)


def test_phase_delay_known_and_swapped():
    reference, delayed = square(TIME, 0), square(TIME, 40e-12)
    forward = replica.phase_delay(TIME, reference, delayed, 250e-12, 1e-9)
    backward = replica.phase_delay(TIME, delayed, reference, 250e-12, 1e-9)
    assert forward == pytest.approx(40e-12, abs=0.05e-12)
    assert backward == pytest.approx(210e-12, abs=0.05e-12)


def test_phase_delay_refuses_flat_or_short_input():
    with pytest.raises(replica.MeasurementError):
        replica.phase_delay(TIME, square(TIME, 0), np.zeros_like(TIME), 250e-12, 1e-9)
    with pytest.raises(replica.MeasurementError):
        replica.phase_delay(TIME, square(TIME, 0), square(TIME, 0), 250e-12, 2.4e-9)


@pytest.mark.parametrize("time, signal", [
    (TIME, TIME[:-1]),
    (TIME, np.where(TIME > 1e-9, np.nan, 0.0)),
    (TIME[::-1], square(TIME, 0)),
    (TIME[:2], np.zeros(2)),
])
def test_edges_refuse_garbled_input(time, signal):
    with pytest.raises(replica.MeasurementError):
        replica.crossings(time, signal)


# ---------------------------------------------------------------------------
# Votes
# ---------------------------------------------------------------------------
def vote_wave(levels, vdd=0.7):
    time = np.linspace(0, len(levels) * 250e-12, len(levels) * 250 + 1)
    index = np.minimum((time / 250e-12).astype(int), len(levels) - 1)
    return time, np.asarray(levels, dtype=float)[index] * vdd


def test_sampled_votes_read_levels():
    time, wave = vote_wave([0, 1, 1, 0])
    edges = np.arange(4) * 250e-12
    assert list(replica.sampled_votes(time, wave, edges, 100e-12, 0.7)) == [0, 1, 1, 0]


def test_sampled_votes_refuse_mid_rail_and_outside():
    time, wave = vote_wave([0, 1])
    with pytest.raises(replica.MeasurementError):
        replica.sampled_votes(time, wave * 0 + 0.35, [0.0], 100e-12, 0.7)
    with pytest.raises(replica.MeasurementError):
        replica.sampled_votes(time, wave, [1e-9], 100e-12, 0.7)


def test_majority_both_orders():
    assert replica.too_long([1, 1, 0])
    assert not replica.too_long([0, 0, 1])
    assert replica.too_long([0, 1, 1])
    assert not replica.too_long([1, 0, 0])


@pytest.mark.parametrize("votes", [[], [1, 0], [0, 2, 1]])
def test_majority_refuses_tie_or_garbage(votes):
    with pytest.raises(replica.MeasurementError):
        replica.too_long(votes)


def linear_probe(threshold, asked, step=1.3e-12, offset=0.5e-12):
    """A replica whose vote turns at THRESHOLD and whose residual rises by STEP a code, OFFSET between the
    codes either side of it."""
    def probe(code):
        asked.append(code)
        return code >= threshold, (code - threshold + 0.5) * step + offset
    return probe


@pytest.mark.parametrize("threshold", [0, 1, 5, 12, 20, 21, 30, 40, 62, 63, 64])
@pytest.mark.parametrize("step, offset", [(1.3e-12, 0.5e-12), (1.1e-12, 2e-12), (1.5e-12, -1e-12)])
def test_first_long_code(threshold, step, offset):
    asked = []
    assert replica.first_long_code(linear_probe(threshold, asked, step, offset)) == threshold
    assert len(asked) == len(set(asked))
    assert all(0 <= code < replica.CODES for code in asked)
    assert len(asked) <= 7
    # the answer always rests on a run of its own code and of the code below
    if 0 < threshold < replica.CODES:
        assert {threshold - 1, threshold} <= set(asked)


def test_first_long_code_follows_the_residual():
    for threshold, runs in [(21, [20, 21]), (30, [20, 30, 29]), (12, [20, 12, 11])]:
        asked = []
        replica.first_long_code(linear_probe(threshold, asked, 1.3e-12, 0.5e-12))
        assert asked == runs


@pytest.mark.parametrize("residual", [lambda code: 0.0, lambda code: -code * 1e-12, lambda code: 1e-9])
def test_first_long_code_bisects_without_a_rising_residual(residual):
    for threshold in (3, 30, 57):
        asked = []

        def probe(code):
            asked.append(code)
            return code >= threshold, residual(code)

        assert replica.first_long_code(probe) == threshold
        assert len(asked) <= 12


def test_first_long_code_refuses_a_bad_residual_or_start():
    with pytest.raises(replica.MeasurementError, match="not a number"):
        replica.first_long_code(lambda code: (code >= 30, float("nan")))
    for first in (-1, 64):
        with pytest.raises(replica.MeasurementError):
            replica.first_long_code(linear_probe(30, []), first=first)


def probe_wave(output_delay, vote, stimulus_delay=25e-12):
    clock = square(TIME, 0)
    return {"x": TIME, "ckp": 0.35 + 0.35 * clock, "ckn": 0.35 - 0.35 * clock,
            "stimp": square(TIME, stimulus_delay) / 2, "stimn": -square(TIME, stimulus_delay) / 2,
            "line2p": -square(TIME, output_delay) / 2, "line2n": square(TIME, output_delay) / 2,
            "vote": np.full(TIME.size, vote)}


@pytest.mark.parametrize("output_delay, vote, residual", [
    (30e-12, 0.7, 5e-12), (20e-12, 0.0, -5e-12), (240e-12, 0.0, -35e-12), (140e-12, 0.7, 115e-12)])
def test_probe_residual_known_swapped_and_wrapped(output_delay, vote, residual):
    bench = replica.Replica.__new__(replica.Replica)
    bench.vdd = 0.7
    bench.waves = {7: probe_wave(output_delay, vote)}
    long, found = bench.probe(7)
    assert long == (vote > 0)
    assert found == pytest.approx(residual, abs=0.1e-12)


def test_probe_refuses_a_garbled_wave():
    bench = replica.Replica.__new__(replica.Replica)
    bench.vdd = 0.7
    wave = probe_wave(30e-12, 0.7)
    wave["line2p"] = wave["line2p"][:-1]
    bench.waves = {7: wave}
    with pytest.raises(replica.MeasurementError):
        bench.probe(7)


def test_code_levels():
    assert replica.code_levels(37) == [1, 0, 1, 0, 0, 1]
    assert replica.code_levels(0) == [0] * 6
    for bad in (64, -1, True, 3.0):
        with pytest.raises(replica.MeasurementError):
            replica.code_levels(bad)


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def test_split_supplies_of_the_assembly():
    text = replica.split_supplies(replica.ASSEMBLY.read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    assert lines[".subckt"][-2:] == ["vdd_stim", "vdd_pd"]
    assert lines["Xstim"][-3] == "vdd_stim"
    assert lines["Xpd"][-3] == "vdd_pd"
    assert lines["Xcell1"][-3] == "vdd"


def test_split_supplies_refuses_missing_part():
    text = replica.ASSEMBLY.read_text().replace("Xpd ", "Xdet ")
    with pytest.raises(replica.MeasurementError):
        replica.split_supplies(text)


def test_clock_starts_at_rails_with_edges_every_half_period():
    for phase, start, first in ((0, "{0.0*vdd}", "{1.0*vdd}"), (1, "{1.0*vdd}", "{0.0*vdd}")):
        fields = replica.clock_pwl(phase, stop=1e-9).split()
        assert fields[1] == start and fields[3] == start and fields[5] == first
        times = [float(value) for value in fields[0::2]]
        assert times[1] == pytest.approx(replica.START)
        assert times[2] - times[1] == pytest.approx(replica.EDGE / 0.6)
        assert times[3] - times[1] == pytest.approx(replica.PERIOD / 2)


# ---------------------------------------------------------------------------
# Averages and edges
# ---------------------------------------------------------------------------
def test_time_mean_weights_uneven_steps():
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.01e-9, 2e-9, 3)))
    signal = np.where(time <= 1e-9, 1.0, 3.0)
    assert replica.time_mean(time, signal, 0, 2e-9) == pytest.approx(2.0, abs=0.02)
    assert replica.time_mean(time, signal, 1e-9, 2e-9) == pytest.approx(3.0, abs=0.02)


def test_time_mean_refuses_outside_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(replica.MeasurementError):
        replica.time_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(replica.MeasurementError):
        replica.time_mean(time, time, 0.6e-9, 0.5e-9)


def test_rise_time_of_ramp_edges():
    time = np.linspace(0, 2.5e-9, 25001)
    phase = np.mod(time, 250e-12)
    ramp = np.clip(phase / 30e-12, 0, 1) - np.clip((phase - 125e-12) / 30e-12, 0, 1)
    assert replica.rise_time(time, ramp, 1e-9) == pytest.approx(18e-12, abs=0.05e-12)
    slow = np.clip(phase / 60e-12, 0, 1) - np.clip((phase - 125e-12) / 60e-12, 0, 1)
    assert replica.rise_time(time, slow, 1e-9) == pytest.approx(36e-12, abs=0.05e-12)


def test_rise_time_refuses_flat_signal():
    time = np.linspace(0, 2.5e-9, 2501)
    with pytest.raises(replica.MeasurementError):
        replica.rise_time(time, np.ones_like(time), 1e-9)


def test_coupling_ic_carries_the_stimulus_step():
    start = {"line0": 0.40, "stimp": 0.41, "stimn": 0.26, "mean_p": 0.34, "mean_n": 0.33}
    line = replica.coupling_ic(start)
    assert line == ".ic v(xrep.line0p)=0.470000 v(xrep.line0n)=0.330000"
    swapped = dict(start, stimp=0.26, stimn=0.41)
    assert replica.coupling_ic(swapped) == ".ic v(xrep.line0p)=0.320000 v(xrep.line0n)=0.480000"


# ---------------------------------------------------------------------------
# dummy taps
# ---------------------------------------------------------------------------
def devices(path):
    """Element name to (nets, values) of the one subcircuit in PATH."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "NCR":
            continue
        count = 4 if fields[0][0] == "N" else 2
        found[fields[0]] = (fields[1:1 + count], fields[1 + count:])
    return found


def code_zero(net):
    """Level of a tap net with the replica's dummy connections (code 0, outputs and bias at vss)."""
    if net in ("s", "ibias", "outp", "outn") or net[:-1] in ("m", "pos", "neg", "norp", "norn"):
        return "vss"
    if net == "sbar" or net[:-1] in ("off", "posb", "negb"):
        return "vdd"
    return net


def test_dummy_tap_is_the_tap_at_code_zero():
    tap = devices(ROOT / "build" / "xschem" / "tap.spice")
    dummy = devices(ROOT / "build" / "xschem" / "tap_load.spice")
    for name, (nets, values) in dummy.items():
        assert name in tap, name
        assert [code_zero(net) for net in tap[name][0]] == nets, name
        assert tap[name][1] == values, name
    line_side = {"inp", "inn", "gatep", "gaten", "trip", "dump"}
    for name, (nets, _) in tap.items():
        touches = {code_zero(net) for net in nets} & line_side or any(net.startswith("unit") for net in nets)
        assert (name in dummy) == bool(touches), name


def test_replica_dummy_taps_are_tap_loads():
    lines = [line.split() for line in (ROOT / "spice" / "replica.sp").read_text().splitlines()]
    dummies = {fields[0]: fields[1:] for fields in lines if fields and fields[0].startswith("Xtap")}
    assert dummies == {"Xtap0": ["line0p", "line0n", "vdd", "vss", "tap_load"],
                       "Xtap1": ["line1p", "line1n", "vdd", "vss", "tap_load"],
                       "Xtap2": ["line2p", "line2n", "vdd", "vss", "tap_load"]}


# ---------------------------------------------------------------------------
# Power-up start
# ---------------------------------------------------------------------------
def test_ramped_sources_rise_from_zero():
    lines = ["vdd_line vdd_line 0 {vdd}", "iref vref iref {20u/rscale}", "vclk clk 0 0",
             "vm_foot0 rail f_0 0", "Rbias a b {500k*rscale}", "* vdd vdd 0 {vdd}"]
    result = replica.ramped(lines, 1e-6)
    fields = result[0].split()
    assert fields[:5] == ["vdd_line", "vdd_line", "0", "pwl(0", "0"]
    times = [float(value) for value in fields[5::2]]
    assert len(times) == replica.RAMP_POINTS and times[-1] == pytest.approx(1e-6)
    assert np.allclose(np.diff(times), 1e-6 / replica.RAMP_POINTS)
    assert fields[6] == "{0.02*vdd}" and fields[-1] == "{1*vdd})"
    assert result[1].startswith("iref vref iref pwl(0 0 2.0000e-08 {0.02*20u/rscale}")
    assert result[1].endswith("1.0000e-06 {1*20u/rscale})")
    assert result[2:] == lines[2:]


def test_clocked_deck_keeps_the_trapezoidal_rule(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in ("bias", "dcell")))
    text = replica.deck("header.spice", netlist, 5, "wave.txt")
    assert "method=gear" not in text and "uic" not in text
    assert ".control\ntran 1e-12 2.0000e-09\n" in text


def test_power_up_view_keeps_the_subcircuit():
    text = "\n".join([".subckt bias_ac a b", "vx a b {vdd}", ".ends bias_ac", "vddbias vddbias 0 {vdd}"])
    lines = replica.power_up_view(text, 2e-6)
    assert lines[1] == "vx a b {vdd}"
    assert lines[3].startswith("vddbias vddbias 0 pwl(0 0 4.0000e-08 {0.02*vdd}")


def test_power_up_deck_starts_from_zero_with_a_static_clock(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in ("bias", "dcell")))
    text = replica.deck("header.spice", netlist, 5, "wave.txt", stop=replica.POWER_UP, power_up=True)
    assert "uic" in text and ".ic " not in text and ".nodeset" not in text
    assert ".option method=gear\n.control\ntran " in text
    assert "vk0 k0 0 pwl(0 0 2.0000e-08 {0.02*1*vdd}" in text
    assert "vk1 k1 0 pwl(0 0 2.0000e-08 {0.02*0*vdd}" in text
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "vi" and fields[3].startswith("{"):
            raise AssertionError(f"source without a ramp: {line}")
    clock = text.split("vckn ckns 0 pwl(")[1].split(")")[0].split()
    assert clock == ["0.0000e+00", "{0.0*vdd}", "1.0000e-06", "{1.0*vdd}"]


def test_clock_ramps_with_the_supply_before_its_first_edge():
    fields = replica.clock_pwl(1, stop=1e-9, first=0.5e-9, ramp=0.2e-9).split()
    assert fields[:4] == ["0.0000e+00", "{0.0*vdd}", "2.0000e-10", "{1.0*vdd}"]
    assert float(fields[4]) == pytest.approx(0.5e-9) and fields[7] == "{0.0*vdd}"


def settling(tau, final=0.45, stop=replica.POWER_UP):
    time = np.linspace(0, stop, 12001)
    return time, final - 0.2 * np.exp(-time / tau)


def test_power_up_state_of_settled_levels():
    time, line = settling(8e-6)
    _, stim = settling(8e-6, final=0.26)
    state = replica.power_up_state(time, {"line0p": line, "stimp": 0.26 - (stim - 0.26)})
    assert state["line0p"] == pytest.approx(0.45, abs=1e-6)
    assert state["stimp"] == pytest.approx(0.26, abs=1e-6)


def test_power_up_state_refuses_a_drifting_level():
    time, line = settling(2e-3)
    with pytest.raises(replica.MeasurementError, match="line0p moved"):
        replica.power_up_state(time, {"line0p": line})
    falling = 0.9 - line
    with pytest.raises(replica.MeasurementError, match="moved by -"):
        replica.power_up_state(time, {"line0p": falling})


@pytest.mark.parametrize("time, signal", [
    (np.linspace(0, 0.9 * replica.POWER_UP, 100), np.ones(100)),
    (np.linspace(0, replica.POWER_UP, 100), np.full(100, np.nan)),
    (np.linspace(0, replica.POWER_UP, 100), np.ones(99)),
])
def test_power_up_state_refuses_short_or_garbled_input(time, signal):
    with pytest.raises(replica.MeasurementError):
        replica.power_up_state(time, {"line0p": signal})


def test_agreement_of_operating_point_and_power_up():
    state = {"line0": 0.4587, "stimp": 0.2582, "stimn": 0.3863}
    close = {"line0": 0.4588, "stimp": 0.2580, "stimn": 0.3863}
    assert replica.agreement(state, close) == pytest.approx(0.2e-3, abs=1e-9)
    assert replica.agreement(close, state) == pytest.approx(0.2e-3, abs=1e-9)
    false_solution = dict(close, stimn=-3.5e23)
    with pytest.raises(replica.MeasurementError, match="operating point"):
        replica.agreement(state, false_solution)
    with pytest.raises(replica.MeasurementError, match="missing"):
        replica.agreement(state, {"line0": 0.4587})


def test_bench_refuses_unknown_arguments(monkeypatch):
    monkeypatch.setattr(replica, "Replica", lambda: None)
    with pytest.raises(replica.MeasurementError, match="--start"):
        replica.main(["--capture"])
