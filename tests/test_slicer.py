# ---------------------------------------------------------------------------
# test_slicer.py : slicer and offset bench measurements
# ---------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import offset
import slicer
from freda import slicing, spice

ROOT = Path(__file__).resolve().parents[1]
PERIOD = slicing.PERIOD
VDD = 0.7


# ---------------------------------------------------------------------------
# synthetic waveforms
# ---------------------------------------------------------------------------
def clock(time, delay=0.0, rise=10e-12):
    phase = np.mod(time - delay, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return VDD * (up - down)


def toggling_output(time, delay, rise=8e-12, start_high=True):
    """Output that changes level DELAY after every clock edge at k * PERIOD."""
    level = np.zeros_like(time)
    for cycle in range(int(time[-1] / PERIOD) + 1):
        edge = cycle * PERIOD + delay
        target = VDD if (cycle % 2 == 0) == start_high else 0.0
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        level = level * (1 - ramp) + target * ramp
    return level


def sampled_trace(threshold, cycles=20, kick=6e-3):
    """Slicer input that dithers about THRESHOLD at the rising clock edges, a kickback of KICK between
    them, and decisions that alternate at the end and are held while the clock is high."""
    time = np.arange(0, cycles * PERIOD, 0.25e-12)
    ck = clock(time, delay=-5e-12)
    cycle = np.floor((time + 5e-12) / PERIOD)
    dither = 0.4e-3 * np.where(cycle % 2 == 0, 1, -1)
    phase = np.mod(time + 5e-12, PERIOD)
    level = threshold + dither + kick * ((phase > 0.3 * PERIOD) & (phase < 0.8 * PERIOD))
    q = VDD * (cycle % 2 == 0)
    return time, ck, level, q, VDD - q


def tracker_trace(threshold, cycles=20):
    """Accumulator settling on THRESHOLD with decisions that alternate at the end."""
    time = np.linspace(0, cycles * PERIOD, cycles * 250 + 1)
    cycle = np.floor(time / PERIOD)
    acc = threshold + 4e-3 * 0.7 ** cycle * np.where(cycle % 2 == 0, 1, -1)
    decision = np.where(cycle % 2 == 0, 1.0, -1.0)
    q = VDD * (decision > 0)
    return time, acc, q, VDD - q


# ---------------------------------------------------------------------------
# resolve time and decisions
# ---------------------------------------------------------------------------
def test_resolve_time_known_delay():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    ck = clock(time, delay=-5e-12)
    q = toggling_output(time, 30e-12)
    qb = VDD - q
    delays = slicer.resolve_times(time, ck, q, qb, VDD, skip=1)
    assert np.allclose(delays, 30e-12, atol=0.6e-12)


@pytest.mark.parametrize("q_delay, qb_delay", [(20e-12, 35e-12), (35e-12, 20e-12)])
def test_resolve_time_takes_later_output(q_delay, qb_delay):
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    ck = clock(time, delay=-5e-12)
    q = toggling_output(time, q_delay)
    qb = toggling_output(time, qb_delay, start_high=False)
    delays = slicer.resolve_times(time, ck, q, qb, VDD, skip=1)
    assert np.max(delays) == pytest.approx(35e-12, abs=0.6e-12)


def test_resolve_time_raises_when_output_holds():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    ck = clock(time, delay=-5e-12)
    q = np.full_like(time, VDD)
    with pytest.raises(ValueError):
        slicer.resolve_times(time, ck, q, VDD - q, VDD, skip=1)


def test_resolve_time_raises_on_garbled_input():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    ck = clock(time)
    q = toggling_output(time, 30e-12)
    q[100] = np.nan
    with pytest.raises(ValueError):
        slicer.resolve_times(time, ck, q, VDD - q, VDD)
    with pytest.raises(ValueError):
        slicer.resolve_times(time[:-5], ck, q, VDD - q, VDD)


def test_decisions_follow_sign():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    ck = clock(time, delay=-5e-12)
    q = toggling_output(time, 30e-12)
    made = slicer.decisions(time, ck, q, VDD - q, VDD, skip=1)
    assert list(made[:4]) == [1, -1, 1, -1]


# ---------------------------------------------------------------------------
# kickback, noise and edac transfer
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_kickback_known_bump(sign):
    time = np.linspace(0, 1e-9, 2001)
    source = np.full_like(time, 2e-3)
    bump = sign * 3e-3 * np.exp(-(((time - 0.6e-9) / 5e-12) ** 2))
    assert slicer.kickback(time, source + bump, source, 0.5e-9) == pytest.approx(3e-3, rel=1e-3)
    assert slicer.kickback(time, source + bump, source, 0.7e-9) < 1e-6


def test_kickback_raises_without_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        slicer.kickback(time, time * 0, time * 0, 2e-9)


def test_integration_noise_known_value():
    expected = np.sqrt(4 * 1.380649e-23 * 298.15 / (1e-3 * 10e-12))
    assert slicer.integration_noise(1e-3, 10e-12, 25.0) == pytest.approx(expected, rel=1e-6)
    assert slicer.integration_noise(2e-3, 10e-12, 25.0) == pytest.approx(expected / np.sqrt(2), rel=1e-6)
    with pytest.raises(ValueError):
        slicer.integration_noise(0.0, 10e-12, 25.0)


def test_settled_transfer_and_steps():
    time = np.linspace(0, 20e-9, 1001)
    thp = 0.35 + 0.1 * (1 - np.exp(-time / 0.5e-9))
    thn = np.full_like(time, 0.35)
    assert slicer.settled_transfer(time, thp, thn, 20e-9) == pytest.approx(0.1, abs=1e-6)
    assert slicer.settled_transfer(time, thn, thp, 20e-9) == pytest.approx(-0.1, abs=1e-6)
    slow = 0.35 + 0.1 * (1 - np.exp(-time / 10e-9))
    with pytest.raises(ValueError):
        slicer.settled_transfer(time, slow, thn, 20e-9)
    assert list(slicer.steps([0.0, 2.0, 1.0])) == [2.0, -1.0]
    with pytest.raises(ValueError):
        slicer.steps([1.0])


# ---------------------------------------------------------------------------
# offset extraction
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("threshold", [3.2e-3, -3.2e-3])
def test_tracked_threshold_known_answer(threshold):
    time, acc, q, qb = tracker_trace(threshold)
    assert slicing.tracked_threshold(time, acc, q, qb) == pytest.approx(threshold, abs=0.05e-3)


def test_tracked_threshold_raises_when_out_of_range():
    time, acc, q, qb = tracker_trace(3e-3)
    with pytest.raises(ValueError):
        slicing.tracked_threshold(time, acc, np.full_like(q, VDD), np.zeros_like(qb))


def test_tracked_threshold_raises_on_garbled_input():
    time, acc, q, qb = tracker_trace(3e-3)
    with pytest.raises(ValueError):
        slicing.tracked_threshold(time, acc[:-1], q, qb)
    acc[-3] = np.inf
    with pytest.raises(ValueError):
        slicing.tracked_threshold(time, acc, q, qb)
    with pytest.raises(ValueError):
        slicing.tracked_threshold([], [], [], [])


@pytest.mark.parametrize("threshold", [3.2e-3, -3.2e-3])
def test_sampled_threshold_reads_the_input_at_the_rising_edges(threshold):
    time, ck, level, q, qb = sampled_trace(threshold)
    assert slicing.sampled_threshold(time, ck, level, q, qb, VDD) == pytest.approx(threshold, abs=0.05e-3)
    # at the falling edges the kickback would add 6 mV
    inverted = VDD - ck
    assert slicing.sampled_threshold(time, inverted, level, q, qb, VDD) == pytest.approx(threshold + 6e-3,
                                                                                        abs=0.05e-3)
    assert slicing.sampled_threshold(time, ck, 2 * level, q, qb, VDD) == pytest.approx(2 * threshold, abs=0.1e-3)


def test_sampled_threshold_raises_when_out_of_range():
    time, ck, level, q, qb = sampled_trace(3e-3)
    with pytest.raises(ValueError):
        slicing.sampled_threshold(time, ck, level, np.full_like(q, VDD), np.zeros_like(qb), VDD)


def test_sampled_threshold_raises_on_garbled_input():
    time, ck, level, q, qb = sampled_trace(3e-3)
    with pytest.raises(ValueError):
        slicing.sampled_threshold(time, ck[:-1], level, q, qb, VDD)
    with pytest.raises(ValueError):
        slicing.sampled_threshold(time, np.zeros_like(ck), level, q, qb, VDD)
    level[-3] = np.nan
    with pytest.raises(ValueError):
        slicing.sampled_threshold(time, ck, level, q, qb, VDD)
    with pytest.raises(ValueError):
        slicing.sampled_threshold([], [], [], [], [], VDD)


BIAS_PORTS = ".subckt bias iref clk i_ctle i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 i_edac i_rep_in vfoot vdd vss"


def tap_netlist(bits=slicing.TAP_BITS):
    """Tap with the cell's code logic, output switches and dump switches on every bit."""
    lines = [".subckt tap inp inn outp outn s m0 m1 m2 m3 ibias vdd vss",
             "NM1 sbar s vdd vdd pmos_lvt l=20n nfin=1", "NM2 sbar s vss vss nmos_lvt l=20n nfin=1"]
    for bit in range(bits):
        lines += [f"NMU{bit} unitp{bit} gatep vss vss nmos_lvt l=20n nfin=1",
                  f"C{bit} pos{bit} vss {{0.15f*cscale}} m=1"]
        switches = [("P", "outp", f"pos{bit}", "nmos"), ("PB", "outp", f"posb{bit}", "pmos"),
                    ("N", "outn", f"neg{bit}", "nmos"), ("NB", "outn", f"negb{bit}", "pmos"),
                    ("D", "dump", f"off{bit}", "nmos"), ("DM", "dump", f"m{bit}", "pmos")]
        for unit in ("p", "n"):
            lines += [f"NS{kind}{unit}{bit} unit{unit}{bit} {gate} {out} vss {model}_lvt l=20n nfin=1"
                      for kind, out, gate, model in switches]
        logic = [("off", f"m{bit}"), ("off", f"m{bit}"), ("norp", f"off{bit}"), ("pos", "s"), ("pos", f"off{bit}"),
                 ("pos", "s"), ("norn", f"off{bit}"), ("neg", "sbar"), ("neg", f"off{bit}"), ("neg", "sbar"),
                 ("posb", f"pos{bit}"), ("posb", f"pos{bit}"), ("negb", f"neg{bit}"), ("negb", f"neg{bit}")]
        lines += [f"NL{bit}_{index} {node}{bit} {gate} vss vss nmos_lvt l=20n nfin=1"
                  for index, (node, gate) in enumerate(logic)]
    return "\n".join(lines + [".ends"])


def held_levels(text):
    return {line.split()[1]: line.split()[2] for line in text.splitlines() if line.startswith("VHELD_")}


@pytest.mark.parametrize("code, high, low", [(15, "pos", "neg"), (-15, "neg", "pos")])
def test_held_tap_ties_the_code_logic_and_leaves_out_the_off_switches(code, high, low):
    text = slicing.held_tap(tap_netlist(), code)
    levels = held_levels(text)
    assert text.startswith(".subckt tap_held inp inn ") and text.endswith(".ends")
    assert len(levels) == 1 + 7 * slicing.TAP_BITS
    assert levels[f"{high}0"] == "vdd" and levels[f"{low}0"] == "vss"
    assert levels[f"{high}b3"] == "vss" and levels[f"{low}b3"] == "vdd"
    assert levels["sbar"] == ("vdd" if code > 0 else "vss")
    assert levels["off3"] == "vss" and levels["norp3"] == "vdd" and levels["norn3"] == "vdd"
    kind = "P" if code > 0 else "N"
    devices = sorted(line.split()[0] for line in text.splitlines() if line.startswith("N"))
    assert devices == sorted([f"NMU{bit}" for bit in range(slicing.TAP_BITS)]
                             + [f"NS{kind}{suffix}{unit}{bit}" for suffix in ("", "B") for unit in "pn"
                                for bit in range(slicing.TAP_BITS)])
    assert "C0 pos0 vss {0.15f*cscale} m=1" in text


def test_tap_pins_follow_the_code():
    assert slicing.tap_pins(15) == ["0", "vdd", "vdd", "vdd", "vdd"]
    assert slicing.tap_pins(-15) == ["vdd", "vdd", "vdd", "vdd", "vdd"]
    assert slicing.tap_pins(5) == ["0", "vdd", "0", "vdd", "0"]


def test_held_tap_raises_on_other_codes_and_logic():
    with pytest.raises(ValueError):
        slicing.held_tap(tap_netlist(), 7)
    with pytest.raises(spice.SimulationError):
        slicing.held_tap(tap_netlist(bits=3))
    with pytest.raises(spice.SimulationError):
        slicing.held_tap(tap_netlist().replace("NL2_4 pos2", "NL2_4 xpos2"))
    with pytest.raises(spice.SimulationError):
        slicing.held_tap(tap_netlist().replace("NSDMp1 unitp1 m1", "NSDMp1 unitp1 m9"))
    with pytest.raises(spice.SimulationError):
        slicing.held_tap(tap_netlist().replace(" s m0 m1 ", " m0 s m1 "))
    with pytest.raises(spice.SimulationError):
        slicing.held_tap(SUBCKT)


def test_front_gives_every_tap_its_own_bias_output():
    text = "\n".join([BIAS_PORTS, "NMsw1 vs ph1 sc vss nmos_lvt l=20n nfin=16",
                      "NMsw2 sc ph2 vss vss nmos_lvt l=20n nfin=16", "Csc sc vss {112f*cscale} m=1", ".ends",
                      ".subckt dcell inp inn outp outn vfoot vdd vss",
                      "NMFOOT vssv vfoot vss vss nmos_lvt l=20n nfin=480", ".ends", tap_netlist()])
    lines = "\n".join(slicing.front_tracker_lines(text, list(range(12)))).splitlines()
    taps = [line.split()[10] for line in lines if line.startswith("XTAP")]
    assert len(taps) == 12 and len(set(taps)) == 12
    assert sum(line.startswith("XBIAS_b") for line in lines) == 3
    assert sum(line.startswith(".subckt bias_ac") for line in lines) == 1
    assert "XTIA7 sump7 sumn7 yp7 yn7 vdd 0 tia" in lines
    assert "XTAP7 tapp7 tapn7 sump7 sumn7 0 vdd vdd vdd vdd i_tap2_b1 vdd 0 tap_held" in lines
    assert sum(line.startswith(".subckt tap_held ") for line in lines) == 1
    assert "RSP7 sp7 tapp7 {500*rscale}" in lines
    assert "BSP7 sp7 0 V = v(vline) + v(acc7) / 2" in lines


SUBCKT = """.subckt pair a b vss
NM1 a b vss vss nmos_lvt l=20n nfin=4
NM2 b a vss vss nmos_lvt l=20n nfin=16
.ends"""


def test_mismatch_is_seeded_and_scaled():
    first = slicing.with_mismatch(SUBCKT, "pair_s1", seed=1)
    assert first == slicing.with_mismatch(SUBCKT, "pair_s1", seed=1)
    assert first != slicing.with_mismatch(SUBCKT, "pair_s1", seed=2)
    assert first.splitlines()[0].startswith(".subckt pair_s1 ")
    shifts = {4: [], 16: []}
    for seed in range(400):
        text = slicing.with_mismatch(SUBCKT, "x", seed=seed)
        for line in text.splitlines()[1:3]:
            fins = int(line.split("nfin=")[1].split()[0])
            shifts[fins].append(float(line.split("delvtrand=")[1]))
    assert np.std(shifts[4]) == pytest.approx(6e-3, rel=0.12)
    assert np.std(shifts[16]) == pytest.approx(3e-3, rel=0.12)


def test_mismatch_raises_on_device_without_fins():
    with pytest.raises(spice.SimulationError):
        slicing.with_mismatch(".subckt bad a\nNM1 a a 0 0 nmos_lvt l=20n\n.ends", "x", seed=0)
    with pytest.raises(spice.SimulationError):
        slicing.subckt_text(SUBCKT, "slicer")


# ---------------------------------------------------------------------------
# offset bench on the netlisted slicer
# ---------------------------------------------------------------------------
NETLIST = ROOT / "build" / "xschem" / "slicer.spice"
FRONT = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("slicer", "tap", "tia", "bias", "dcell")]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def injected_offset(folder, device, shift):
    """Offset found by the bench's tracker behind the tap and TIA with one input device's threshold moved
    by SHIFT and no other mismatch."""
    header = folder / "header.spice"
    header.write_text(f".include {MODELS}\n.temp 25\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"
                      ".param dlwire=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in FRONT))
    lines = slicing.subckt_text(NETLIST.read_text(), "slicer").splitlines()
    lines[0] = lines[0].replace("slicer", "slicer_s0", 1)
    lines = [f"{line} delvtrand={shift}" if line.startswith(f"{device} ") else line for line in lines]
    instances = {0: "XS0 yp0 yn0 ck0 q0 qb0 0 0 vdd 0 slicer_s0"}
    spice.run(slicing.front_deck(header, netlist, instances, "batch_0", extra=["\n".join(lines)]), "batch_0",
              folder)
    return slicing.front_thresholds(folder, "batch_0", [0], VDD)[0]


@pytest.mark.skipif(not all(path.exists() for path in FRONT) or shutil.which("ngspice") is None,
                    reason="needs make netlist and ngspice")
def test_offset_bench_finds_injected_offset(tmp_path):
    # A positive delvtrand lowers the threshold, so a stronger inp device gives a negative offset.
    assert injected_offset(tmp_path, "NM2", 10e-3) == pytest.approx(-10e-3, abs=2e-3)
    assert injected_offset(tmp_path, "NM3", 10e-3) == pytest.approx(10e-3, abs=2e-3)


def test_input_fins_reads_the_inp_device():
    netlist = ".subckt slicer inp inn ck q qb thp thn vdd vss\nNM1 tail ck vss vss nmos_lvt l=20n nfin=16\n" \
              "NM2 xa inp tail vss nmos_lvt l=20n nfin=80\n.ends\n"
    assert slicer.input_fins(netlist) == 80
    with pytest.raises(ValueError):
        slicer.input_fins(netlist.replace(" inp tail", " inn tail"))
