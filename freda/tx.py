# ---------------------------------------------------------------------------
# tx.py : bench transmitter, PRBS7 with fixed de-emphasis
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

BIT_RATE       = 16e9
UI             = 1.0 / BIT_RATE
DEEMPHASIS_DB  = 2.0         # steady level below the transition level
SWING_VPPD     = 0.8         # at a transition, into 100 ohm
EDGE_2080      = 20e-12      # 20 to 80 % edge
LEAD_IN        = 1e-9        # s at 0 V differential before the first bit
PRBS7_SEED     = 0x7F


def prbs7(count, seed=PRBS7_SEED):
    """PRBS7 (x^7 + x^6 + 1) from a 7-bit seed state, the sequence that the lane measurements align to."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, not {seed!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    return measure.prbs7(count, seed) if count else np.empty(0, dtype=np.int8)


def deemphasis_taps(deemphasis_db=DEEMPHASIS_DB):
    """Main and post-cursor weights, normalised so that a transition reaches 1."""
    if not 0 <= deemphasis_db < 20:
        raise ValueError(f"de-emphasis {deemphasis_db} dB is outside 0..20 dB")
    steady = 10 ** (-deemphasis_db / 20)
    return (1 + steady) / 2, -(1 - steady) / 2


@dataclass
class Stimulus:
    bits: np.ndarray          # bits sent
    centres: np.ndarray       # s, centre of each bit at the source
    time: np.ndarray          # s, PWL corners
    differential: np.ndarray  # V, open-circuit differential source voltage
    common: float

    @property
    def positive(self):
        return self.common + self.differential / 2

    @property
    def negative(self):
        return self.common - self.differential / 2


def stimulus(count, seed=PRBS7_SEED, swing_vppd=SWING_VPPD, deemphasis_db=DEEMPHASIS_DB,
             edge_2080=EDGE_2080, lead_in=LEAD_IN, common=0.0, bit_rate=BIT_RATE):
    """Open-circuit source waveform behind 2 x 50 ohm: twice SWING_VPPD peak to peak at a transition,
    linear edges centred on each bit boundary, and 0 V differential for LEAD_IN before the first bit."""
    if swing_vppd <= 0 or edge_2080 <= 0 or lead_in < 0 or bit_rate <= 0:
        raise ValueError("swing, edge, lead-in and bit rate must be positive")
    ui = 1.0 / bit_rate
    ramp = edge_2080 / 0.6
    if ramp >= ui:
        raise ValueError(f"a {edge_2080 * 1e12:.0f} ps edge does not fit in a {ui * 1e12:.1f} ps bit")
    bits = prbs7(count, seed)
    symbols = 2.0 * bits - 1.0
    main, post = deemphasis_taps(deemphasis_db)
    levels = main * symbols + post * np.concatenate([[0.0], symbols[:-1]])
    levels *= swing_vppd                     # open circuit: 2 x half the swing per side

    start = lead_in + np.arange(count) * ui
    time, value = [0.0], [0.0]
    previous = 0.0
    for edge, level in zip(start, levels):
        if level != previous:
            time += [edge - ramp / 2, edge + ramp / 2]
            value += [previous, level]
            previous = level
    time.append(start[-1] + ui if count else lead_in)
    value.append(previous)
    return Stimulus(bits, start + ui / 2, np.array(time), np.array(value), common)


def pwl_pairs(time, value):
    if len(time) != len(value) or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("PWL times must be strictly increasing and match the values")
    return "\n".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, value)) + "\n"


def write_pwl(stim, folder, stem="tx"):
    """One PWL file per leg (time value pairs) and the bits with their centre times."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for leg, wave in (("p", stim.positive), ("n", stim.negative)):
        paths[leg] = folder / f"{stem}_{leg}.pwl"
        paths[leg].write_text(pwl_pairs(stim.time, wave))
    paths["bits"] = folder / f"{stem}_bits.txt"
    paths["bits"].write_text("".join(f"{b} {c:.6e}\n" for b, c in zip(stim.bits, stim.centres)))
    return paths


def pwl_source(name, plus, minus, time, value):
    """Inline ngspice PWL voltage source."""
    pairs = pwl_pairs(time, value).split("\n")
    lines = [f"{name} {plus} {minus} PWL("]
    lines += [f"+ {pair}" for pair in pairs if pair]
    lines.append("+ )")
    return "\n".join(lines)


def corner_source(name, plus, minus, time, value):
    """Ideal voltage source playing the same corners as pwl_source, as a B source on pwl(time, ...).

    ngspice puts a breakpoint at every corner of a PWL or PULSE source and restarts its step there, which
    in the lane's transients costs about twelve time points a UI beyond the 31 that a 2 ps step sets. The
    B source's table sets none, and a 2 ps step still resolves a 33 ps edge."""
    pairs = [pair.split() for pair in pwl_pairs(time, value).splitlines()]
    lines = [f"{name} {plus} {minus} v=pwl(time,"]
    lines += [f"+ {t},{v}," for t, v in pairs[:-1]]
    lines.append(f"+ {pairs[-1][0]},{pairs[-1][1]})")
    return "\n".join(lines)


def clock_corners(delay, period, ramp, high, stop, low_first=True):
    """Corners of a PULSE(0 1 DELAY RAMP RAMP HIGH PERIOD) clock up to STOP, as 0 and 1 levels (inverted
    when LOW_FIRST is false), for corner_source. A clock whose DELAY lies past STOP stays low."""
    if period <= 0 or ramp <= 0 or high < 0 or 2 * ramp + high >= period or delay < 0 or stop <= 0:
        raise ValueError("the clock needs a positive period longer than its two ramps and high time")
    time, level = [0.0], [0.0]
    start = delay
    while start < stop:
        for at, value in ((start, 0.0), (start + ramp, 1.0), (start + ramp + high, 1.0),
                          (start + 2 * ramp + high, 0.0)):
            if at > time[-1]:
                time.append(at)
                level.append(value)
        start += period
    if time[-1] < stop:
        time.append(stop)
        level.append(level[-1])
    level = np.array(level)
    return np.array(time), (level if low_first else 1.0 - level)


def file_source(name, node, path):
    """XSPICE source that plays one leg's PWL file into NODE against ground.

    ngspice's own PWL takes no file, so a file is played through filesource, which reads the same pairs."""
    return (f"A{name} %v([{node}]) {name}_file\n"
            f".model {name}_file filesource (file=\"{Path(path).resolve()}\" amploffset=[0] amplscale=[1] "
            f"timeoffset=0 timescale=1 timerelative=false amplstep=false)")


def channel_lines(stim):
    """The bench transmitter behind 2 x 50 ohm into the channel ladder with a pad model at each end, driving
    padp and padn. The deck includes the ladder (channel.ladder) and the pads subcircuit."""
    return [corner_source("btxp", "txp", "0", stim.time, stim.positive),
            corner_source("btxn", "txn", "0", stim.time, stim.negative),
            "rtxp txp chp 50",
            "rtxn txn chn 50",
            "xpad_near chp chn pads",
            "xchannel chp chn padp padn channel",
            "xpad_far padp padn pads"]
