# ---------------------------------------------------------------------------
# saturation.py : large-signal compression of the CTLE and the line
# ---------------------------------------------------------------------------
import numpy as np
from scipy import optimize

from freda import measure, tx

from . import link

UI            = link.UI
FIT_STEP      = 0.5e-12             # s, grid of the fitted waveforms
LAG_SPAN      = 30e-12              # s, search of the output's lag behind the linear prediction
LEVEL_RANGE   = (0.02, 5.0)         # V, a level at the top is no compression
PERIOD_BITS   = 127
WINDOW_PRE_UI = 16                  # equivalent pulse kept from this far before the main tap's peak
CELLS         = 4


class SaturationError(ValueError):
    pass


def saturate(values, level):
    """Memoryless compression LEVEL * tanh(VALUES / LEVEL), of unit slope at zero."""
    if not level > 0:
        raise SaturationError(f"saturation level must be positive, got {level!r}")
    return level * np.tanh(np.asarray(values, dtype=float) / level)


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------
def uniform(time, values, start, step=FIT_STEP):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise SaturationError("a waveform needs one value a time point and 16 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise SaturationError("waveform times must increase and every value must be finite")
    if not time[0] <= start < time[-1] - 32 * UI:
        raise SaturationError("the fitted window must hold 32 UI or more of the waveform")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def linear_prediction(grid, inputs, freq, response, start):
    """INPUTS (on the uniform GRID) through RESPONSE, an AC response at FREQ, its mean over the fitted
    window taken out first because the blocks are AC coupled."""
    step = grid[1] - grid[0]
    centred = inputs - np.mean(inputs[grid >= start])
    spectrum = link.resample(freq, response, np.fft.rfftfreq(grid.size, step))
    return np.fft.irfft(np.fft.rfft(centred) * spectrum, grid.size)


def fit_level(time, inputs, outputs, freq, response, start):
    """Saturation level (V) of a block whose small-signal response is RESPONSE, from a transient's
    INPUTS and OUTPUTS after START: the least-squares fit of level * tanh(linear / level) to the output.
    The output's lag behind the linear prediction is searched first by cross-correlation, because a
    block is slower at its swing than in small signal. Returns the level and the lag (s)."""
    grid, x = uniform(time, inputs, start)
    _, y = uniform(time, outputs, start)
    linear = linear_prediction(grid, x, freq, response, start)
    window = grid >= start
    target = y[window] - np.mean(y[window])
    if np.std(target) < 1e-3 or np.std(linear[window]) < 1e-3:
        raise SaturationError("the fitted window carries less than 1 mV rms")

    step = grid[1] - grid[0]
    lags = np.arange(-int(LAG_SPAN / step), int(LAG_SPAN / step) + 1)
    scores = [np.dot(np.roll(linear, lag)[window], target) for lag in lags]
    lag = int(lags[int(np.argmax(scores))])
    predicted = np.roll(linear, lag)[window]

    def error(log_level):
        return float(np.mean((saturate(predicted, np.exp(log_level)) - target) ** 2))

    found = optimize.minimize_scalar(error, bounds=np.log(LEVEL_RANGE), method="bounded",
                                     options={"xatol": 1e-4})
    return float(np.exp(found.x)), float(lag * step)


# ---------------------------------------------------------------------------
# periodic PRBS7 through the line
# ---------------------------------------------------------------------------
def periodic_grid(bits=PERIOD_BITS, oversample=link.OVERSAMPLE):
    count = bits * oversample
    step = UI / oversample
    return np.fft.rfftfreq(count, step), step, count


def symbol_spectrum(bits, oversample=link.OVERSAMPLE):
    """Spectrum of the source's symbols (1 = +1, de-emphasis included) as impulses one UI apart,
    repeated with the pattern's period."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    main, post = tx.deemphasis_taps()
    train = np.zeros(symbols.size * oversample)
    train[::oversample] = main * symbols + post * np.roll(symbols, 1)
    return np.fft.rfft(train)


def levels_of(table):
    """Saturation level (V) of the CTLE and of each of the four cells."""
    entry = table.get("saturation")
    if not isinstance(entry, dict):
        raise SaturationError("the table holds no saturation levels (saturation)")
    try:
        ctle = float(entry["ctle_mv"]) * 1e-3
        cells = np.asarray(entry["cell_mv"], dtype=float) * 1e-3
    except (KeyError, TypeError, ValueError):
        raise SaturationError("saturation must hold ctle_mv and four cell_mv") from None
    if cells.shape != (CELLS,) or not (ctle > 0 and np.all(cells > 0)):
        raise SaturationError("saturation levels must be positive, one for the CTLE and one a cell")
    return ctle, cells


def line_waves(table, ctle, bits=None):
    """One period of the repeated PRBS7 at each line node (line 0 to 4) for CTLE code CTLE: the pads to
    line 0 linear and then the CTLE's saturation, each cell linear and then its own saturation."""
    bits = measure.prbs7(PERIOD_BITS) if bits is None else np.asarray(bits)
    key = str(int(ctle))
    if key not in table["line_over_pad"]:
        raise SaturationError(f"CTLE code {ctle} is not in the table")
    ctle_level, cell_levels = levels_of(table)
    freq = np.asarray(table["freq_hz"], dtype=float)
    grid, step, count = periodic_grid(bits.size)
    load = link.resample(freq, link.complex_array(table["pad_impedance"], "pad_impedance"), grid, hold=True)
    front = link.source_pulse(grid) * link.pad_voltage(grid, load)
    nodes = link.complex_array(table["line_over_pad"][key], "line_over_pad")
    symbols = symbol_spectrum(bits)

    linear = np.fft.irfft(symbols * front * link.resample(freq, nodes[0], grid) / step, count)
    waves = [saturate(linear, ctle_level)]
    if len(nodes) != CELLS + 1:
        raise SaturationError(f"line_over_pad must hold {CELLS + 1} line nodes")
    for cell in range(1, CELLS + 1):
        ratio = link.resample(freq, nodes[cell] / nodes[cell - 1], grid)
        waves.append(saturate(np.fft.irfft(np.fft.rfft(waves[-1]) * ratio, count), cell_levels[cell - 1]))
    return np.arange(count) * step, np.array(waves), symbols


def equivalent_pulses(table, ctle, bits=None):
    """Pulse of each tap at full positive scale at the slicer input, the linear response that gives the
    periodic PRBS7 waveform of line_waves exactly through the taps' transfer: each line node's waveform
    over the pattern's symbols, times the tap transfer. Returns the time from the source bit's start on
    the grid of link.tap_pulses and one row per tap, each kept over one period of the pattern."""
    bits = measure.prbs7(PERIOD_BITS) if bits is None else np.asarray(bits)
    _, waves, symbols = line_waves(table, ctle, bits)
    freq = np.asarray(table["freq_hz"], dtype=float)
    grid, step, count = periodic_grid(bits.size)
    gain = link.resample(freq, link.complex_array(table["tap_gain"], "tap_gain"), grid)
    if np.min(np.abs(symbols)) < 1e-9:
        raise SaturationError("the pattern's spectrum has a zero")
    periodic = np.array([np.fft.irfft(np.fft.rfft(wave) / symbols * gain, count) for wave in waves])

    time, small = link.tap_pulses(table, ctle)
    period = count * step
    start = time[int(np.argmax(small[1]))] - WINDOW_PRE_UI * UI
    inside = (time >= start) & (time < start + period)
    index = np.rint(np.mod(time[inside], period) / step).astype(int) % count
    rows = np.zeros_like(small)
    rows[:, inside] = periodic[:, index]
    return time, rows
