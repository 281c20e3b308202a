# ---------------------------------------------------------------------------
# link.py : pulse responses of channel and slice
# ---------------------------------------------------------------------------
import numpy as np
import skrf

from channel import ladder, rlgc
from freda import tx

UI            = tx.UI
OVERSAMPLE    = 32                   # time points a UI
RECORD_UI     = 512                  # periodic record of the IFFT
SOURCE_OHM    = 100.0                # differential, 2 x 50 ohm
PULSE_SPAN_UI = (-4, 60)             # kept around the main cursor


class LinkError(ValueError):
    pass


def complex_array(pairs, name):
    array = np.asarray(pairs, dtype=float)
    if array.ndim < 2 or array.shape[-1] != 2 or not np.all(np.isfinite(array)):
        raise LinkError(f"{name} must hold finite (real, imaginary) pairs")
    return array[..., 0] + 1j * array[..., 1]


# ---------------------------------------------------------------------------
# grid
# ---------------------------------------------------------------------------
def fine_grid(oversample=OVERSAMPLE, record_ui=RECORD_UI):
    """Frequencies of a real IFFT whose record is RECORD_UI long at OVERSAMPLE points a UI."""
    count = oversample * record_ui
    step = 1.0 / (record_ui * UI)
    return np.arange(count // 2 + 1) * step, UI / oversample, count


def resample(freq, response, grid, hold=False):
    """RESPONSE on GRID: its delay is taken out, real and imaginary parts are interpolated linearly,
    the value below the first point keeps the first magnitude with its phase brought to zero at DC,
    and above the last point nothing passes, or with HOLD the last value holds."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise LinkError("a response needs increasing frequencies and one value each")
    phase = np.unwrap(np.angle(response))
    slope = np.polyfit(freq[: max(4, freq.size // 4)], phase[: max(4, freq.size // 4)], 1)[0]
    delay = -slope / (2 * np.pi)
    flat = response * np.exp(2j * np.pi * freq * delay)
    real = np.interp(grid, freq, flat.real)
    imag = np.interp(grid, freq, flat.imag)
    low = grid < freq[0]
    real[low] = np.abs(flat[0]) * np.interp(grid[low], [0, freq[0]], [1, np.cos(np.angle(flat[0]))])
    imag[low] = np.abs(flat[0]) * np.interp(grid[low], [0, freq[0]], [0, np.sin(np.angle(flat[0]))])
    result = (real + 1j * imag) * np.exp(-2j * np.pi * grid * delay)
    if not hold:
        result[grid > freq[-1]] = 0.0
    return result


# ---------------------------------------------------------------------------
# channel
# ---------------------------------------------------------------------------
def channel_abcd(grid):
    """ABCD of near pads, the differential channel (scikit-rf) and far pads. Row 0 of the grid is DC,
    where the channel takes its value at the first step."""
    freq = grid.copy()
    freq[0] = grid[1] / 4
    pair = rlgc.network(freq)
    differential = skrf.Network(frequency=pair.frequency, s=pair.s[:, :2, :2], z0=pair.z0[:, :2])
    line = differential.a
    shunt = np.zeros_like(line)
    admittance = 2j * np.pi * freq * ladder.PAD_FARADS / 2
    shunt[:, 0, 0] = shunt[:, 1, 1] = 1.0
    shunt[:, 1, 0] = admittance
    return shunt @ line @ shunt


def pad_voltage(grid, load):
    """Far pad voltage for a 1 V open-circuit differential source behind SOURCE_OHM."""
    abcd = channel_abcd(grid)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 1.0 / (a + b / load + SOURCE_OHM * (c + d / load))


# ---------------------------------------------------------------------------
# pulses
# ---------------------------------------------------------------------------
def source_pulse(grid, swing=tx.SWING_VPPD, edge=tx.EDGE_2080):
    """Spectrum of one bit of the open-circuit source (SWING for a symbol of 1), trapezoidal edges."""
    ramp = edge / 0.6
    return swing * UI * np.sinc(grid * UI) * np.sinc(grid * ramp) * np.exp(-1j * np.pi * grid * UI)


def tap_pulses(table, ctle):
    """Pulse response at the slicer input of each tap at full positive scale, for one bit of the source.

    Returns the time of each point (from the source bit's start) and one row per tap."""
    key = str(int(ctle))
    if key not in table["line_over_pad"]:
        raise LinkError(f"CTLE code {ctle} is not in the table")
    freq = np.asarray(table["freq_hz"], dtype=float)
    grid, step, count = fine_grid()
    load = resample(freq, complex_array(table["pad_impedance"], "pad_impedance"), grid, hold=True)
    front = source_pulse(grid) * pad_voltage(grid, load)
    gain = resample(freq, complex_array(table["tap_gain"], "tap_gain"), grid)
    rows = []
    for node in complex_array(table["line_over_pad"][key], "line_over_pad"):
        spectrum = front * resample(freq, node, grid) * gain
        rows.append(np.fft.irfft(spectrum, count) / step)
    return np.arange(count) * step, np.array(rows)
