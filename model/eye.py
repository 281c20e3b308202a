# ---------------------------------------------------------------------------
# eye.py : deterministic and statistical eyes of the link model
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np
from scipy import signal
from scipy.special import ndtr, ndtri

from freda import measure, tx

UI            = tx.UI
BER           = 1e-12
BIN_V         = 50e-6               # voltage grid of the ISI distribution
JITTER_POINTS = 13                  # over +-6 sigma
PRE_UI        = 4
POST_UI       = 60


class EyeError(ValueError):
    pass


class StatEye(NamedTuple):
    phases: np.ndarray              # UI, sampling phase from the main cursor's peak
    ones_low: np.ndarray            # V, lowest '1' level reached with probability BER
    zeros_high: np.ndarray          # V, highest '0' level reached with probability BER
    margin_mv: float                # opening at the best phase with the threshold at +-offset
    margin_ui: float                # width of the phases open with the threshold at +-offset
    height_mv: float                # opening at the best phase with no offset
    best_phase: float


# ---------------------------------------------------------------------------
# pulse
# ---------------------------------------------------------------------------
def check_pulse(time, pulse):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or time.size < 64:
        raise EyeError("time and pulse must be one-dimensional, of equal length and 64 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))) or np.any(np.diff(time) <= 0):
        raise EyeError("time must increase and both must be finite")
    if pulse.max() <= 0:
        raise EyeError("the pulse has no positive peak")
    return time, pulse


def cursors_at(time, pulse, instants):
    """Cursors from PRE_UI before to POST_UI after each instant: one row per instant, the main
    cursor in column PRE_UI. Outside the record the pulse is zero."""
    time, pulse = check_pulse(time, pulse)
    offsets = np.arange(-PRE_UI, POST_UI + 1) * UI
    at = np.asarray(instants, dtype=float)[:, None] + offsets[None, :]
    return np.interp(at, time, pulse, left=0.0, right=0.0)


def superpose(time, pulse, bits, step=None):
    """Waveform of BITS (1 = +1) sent one UI apart, bit k starting at k UI, on the pulse's own grid."""
    time, pulse = check_pulse(time, pulse)
    step = step or time[1] - time[0]
    per_ui = int(round(UI / step))
    if abs(per_ui * step - UI) > 1e-6 * UI:
        raise EyeError("the pulse's time step must divide the UI")
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    impulses = np.zeros(symbols.size * per_ui)
    impulses[::per_ui] = symbols
    wave = signal.fftconvolve(impulses, pulse)
    return time[0] + np.arange(wave.size) * step, wave


def deterministic_eye(time, pulse, bits, periods=3):
    """Eye of a repeated pattern (measure.eye, the lane's definition) over its last period, the
    sampling instant from the main cursor's peak. Returns the eye and its centre time within a bit."""
    bits = np.asarray(bits)
    repeated = np.tile(bits, periods)
    wave_time, wave = superpose(time, pulse, repeated)
    peak = float(time[int(np.argmax(pulse))])
    t0 = peak - UI / 2
    first = (periods - 1) * bits.size - 1
    return measure.eye(wave_time, wave, UI, t0, first, bits.size, bits=repeated)


# ---------------------------------------------------------------------------
# statistics
# ---------------------------------------------------------------------------
def isi_distribution(cursors, bin_v=BIN_V):
    """Probability of each level of the sum of +-cursor over equiprobable independent symbols, on a
    grid of BIN_V. Returns the levels and their probabilities."""
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)):
        raise EyeError("cursors must be a finite one-dimensional array")
    steps = np.rint(np.abs(cursors) / bin_v).astype(int)
    steps = steps[steps > 0]
    half = int(steps.sum())
    probability = np.zeros(2 * half + 1)
    probability[half] = 1.0
    for step in steps:
        probability = (np.roll(probability, step) + np.roll(probability, -step)) / 2
    return (np.arange(probability.size) - half) * bin_v, probability


def tail_below(levels, probability, noise, threshold):
    """Probability that a level plus Gaussian noise of sigma NOISE lies below each THRESHOLD."""
    threshold = np.atleast_1d(np.asarray(threshold, dtype=float))
    if noise <= 0:
        return np.array([probability[levels < value].sum() for value in threshold])
    return ndtr((threshold[:, None] - levels[None, :]) / noise) @ probability


def coupling_step(moments, taus):
    """Step response of one or two first-order AC couplings in cascade at MOMENTS."""
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    if taus.size == 1:
        return np.exp(-moments / taus[0])
    if taus.size != 2:
        raise EyeError("one or two couplings are modelled")
    fast, slow = 1 / taus
    if np.isclose(fast, slow):
        return (1 - moments * fast) * np.exp(-moments * fast)
    return (slow * np.exp(-moments * slow) - fast * np.exp(-moments * fast)) / (slow - fast)


def wander_sigma(dc_gain, ui, taus, count=None):
    """Rms baseline wander at the sampling instant for random symbols of +-DC_GAIN through AC couplings of
    time constants TAUS. Each symbol leaves the couplings' droop behind it, the difference of their step
    response over one UI, and the wander is the sum of those droops over every earlier symbol."""
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    if np.any(taus <= 0) or ui <= 0 or not np.isfinite(dc_gain):
        raise EyeError("time constants and UI must be positive and the gain finite")
    count = count or int(30 * taus.max() / ui)
    droop = np.diff(coupling_step(np.arange(count + 1) * ui, taus))
    return float(abs(dc_gain) * np.sqrt(np.sum(droop ** 2)))


def stat_eye(time, pulse, noise, offset, wander=0.0, jitter_ui=0.01, ber=BER, phases=32):
    """Statistical eye of random data over one UI around the main cursor's peak.

    NOISE and WANDER are rms voltages at the slicer input and add as Gaussians, random jitter of
    JITTER_UI rms averages the error rate over the sampling instant, and the slicer's threshold sits at
    +OFFSET and -OFFSET in turn for the margins."""
    time, pulse = check_pulse(time, pulse)
    if noise < 0 or offset < 0 or wander < 0 or jitter_ui < 0:
        raise EyeError("noise, offset, wander and jitter must not be negative")
    peak = float(time[int(np.argmax(pulse))])
    grid = (np.arange(phases) - phases // 2) / phases
    spread = np.linspace(-6, 6, JITTER_POINTS) * jitter_ui if jitter_ui > 0 else np.zeros(1)
    weights = np.exp(-np.linspace(-6, 6, spread.size) ** 2 / 2)
    weights /= weights.sum()
    sigma = float(np.hypot(noise, wander))

    ones_low, zeros_high = [], []
    for phase in grid:
        levels = eye_levels(cursors_at(time, pulse, peak + (phase + spread) * UI), weights, sigma, ber)
        ones_low.append(levels[0])
        zeros_high.append(levels[1])
    ones_low, zeros_high = np.array(ones_low), np.array(zeros_high)

    opening = ones_low - zeros_high
    shifted = offset_margin(ones_low, zeros_high, offset)
    best = int(np.argmax(shifted))
    return StatEye(grid, ones_low, zeros_high, float(shifted[best] * 1e3), open_width(grid, shifted, best),
                   float(opening.max() * 1e3), float(grid[best]))


def offset_margin(ones_low, zeros_high, offset):
    """Opening left with the threshold at +OFFSET and at -OFFSET, the worse of the two: twice the
    smaller distance from the threshold to the '1' and '0' levels."""
    ones_low = np.asarray(ones_low, dtype=float)
    zeros_high = np.asarray(zeros_high, dtype=float)
    worst = np.minimum(np.minimum(ones_low - offset, offset - zeros_high),
                       np.minimum(ones_low + offset, -offset - zeros_high))
    return 2 * worst


def eye_levels(rows, weights, sigma, ber=BER):
    """Lowest '1' and highest '0' level at the slicer reached with probability BER, for cursor ROWS
    (main cursor in column PRE_UI) taken at instants of probability WEIGHTS, with Gaussian noise SIGMA."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    weights = np.asarray(weights, dtype=float)
    if rows.shape[0] != weights.size or not np.isclose(weights.sum(), 1.0) or np.any(weights < 0):
        raise EyeError("one weight per row of cursors, summing to 1")
    distributions = [isi_distribution(np.delete(row, PRE_UI)) for row in rows]
    mains = rows[:, PRE_UI]

    def ones_tail(value):
        return sum(weight * tail_below(levels, probability, sigma, value - main)[0]
                   for weight, main, (levels, probability) in zip(weights, mains, distributions))

    def zeros_tail(value):
        return sum(weight * (1 - tail_below(levels, probability, sigma, value + main)[0])
                   for weight, main, (levels, probability) in zip(weights, mains, distributions))

    bound = float(np.abs(rows).sum(axis=1).max() + 10 * sigma)
    return bisect(ones_tail, ber, -bound, bound, True), bisect(zeros_tail, ber, -bound, bound, False)


def bisect(tail, ber, low, high, rising):
    """Level where TAIL (rising or falling with the level) equals BER."""
    for _ in range(50):
        middle = (low + high) / 2
        if (tail(middle) > ber) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def open_width(grid, opening, best):
    """Width in UI of the run of phases around BEST where OPENING is positive, its edges interpolated."""
    if opening[best] <= 0:
        return 0.0
    step = grid[1] - grid[0]
    edges = []
    for direction in (1, -1):
        index = best
        while 0 <= index + direction < grid.size and opening[index + direction] > 0:
            index += direction
        if not 0 <= index + direction < grid.size:
            edges.append(grid[index] + direction * step / 2)
            continue
        inside, outside = opening[index], opening[index + direction]
        edges.append(grid[index] + direction * step * inside / (inside - outside))
    return float(edges[0] - edges[1])
