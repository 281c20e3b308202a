# ---------------------------------------------------------------------------
# measure.py : bit, eye, delay and energy figures from waveforms
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

PRBS7_PERIOD       = 127
PRBS7_ORDER        = 7
PHASE_STEPS        = 512
OFFSET_HALF_WINDOW = 16
OFFSET_PRE         = 1
OFFSET_POST        = 3
COARSE_LAG         = 2e-12
KICKBACK_MATCH     = 10e-6   # V, twin runs before the clock starts

# one period plus the seven bits a checker spends on seeding itself
ALIGN_MARGIN       = PRBS7_ORDER


class MeasurementError(ValueError):
    pass


class Eye(NamedTuple):
    height: float
    width: float
    phase: float


# ---------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------
def _vector(values, name, minimum=1, dtype=float):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name, positive=False):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is NaN or infinite")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def _count(value, name, minimum=0):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _bits(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _waveform(time, values, name):
    time = _vector(time, "time", minimum=2)
    values = _vector(values, name, minimum=2)
    if values.size != time.size:
        raise MeasurementError(f"{name} has {values.size} points against {time.size} time points")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time must increase")
    return time, values


def _interpolate(time, values, at, what):
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(f"{what} needs {at.min():.4g} s to {at.max():.4g} s, "
                               f"the waveform covers {time[0]:.4g} s to {time[-1]:.4g} s")
    return np.interp(at, time, values)


# ---------------------------------------------------------------------------
# PRBS and bit order
# ---------------------------------------------------------------------------
def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), so bit[k] = bit[k-6] ^ bit[k-7]."""
    n = _count(n, "n", minimum=1)
    seed = _count(seed, "seed", minimum=1)
    if seed >= 1 << PRBS7_ORDER:
        raise MeasurementError(f"seed must fit in 7 bits, got {seed}")
    state = seed
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def align(received_bits, sent_bits):
    """Lag of the received bits in the sent ones, with errors and bits compared.

    The lag is where the correlation of the +/-1 streams is largest in magnitude, first lag on a tie.
    An inverted stream therefore aligns and counts every bit as an error instead of being re-inverted."""
    minimum = PRBS7_PERIOD + ALIGN_MARGIN
    received = _bits(received_bits, "received_bits")
    sent = _bits(sent_bits, "sent_bits")
    if received.size < minimum:
        raise MeasurementError(f"received_bits holds {received.size} bits, at least {minimum} needed "
                               "to align on one PRBS7 period")
    if sent.size < received.size:
        raise MeasurementError(f"sent_bits ({sent.size}) is shorter than received_bits ({received.size})")

    correlation = np.correlate(2.0 * sent - 1, 2.0 * received - 1, mode="valid")
    lag = int(np.argmax(np.abs(correlation)))
    errors = int(np.count_nonzero(received != sent[lag:lag + received.size]))
    return lag, errors, int(received.size)


def interleave(even_words, odd_words):
    """Serial din stream from the two 1:4 demultiplexers, earliest bit first.

    Each argument has one row per ck2g cycle holding q0..q3. Within a cycle din[2i] is even q_i
    and din[2i+1] is odd q_i."""
    even = np.asarray(even_words) if even_words is not None else None
    odd = np.asarray(odd_words) if odd_words is not None else None
    for name, words in (("even_words", even), ("odd_words", odd)):
        if words is None:
            raise MeasurementError(f"{name} is missing")
        if words.ndim != 2 or words.shape[1] != 4 or words.shape[0] == 0:
            raise MeasurementError(f"{name} must have shape (cycles, 4), got {words.shape}")
        _bits(words.ravel(), name)
    if even.shape != odd.shape:
        raise MeasurementError(f"even_words {even.shape} and odd_words {odd.shape} differ in shape")

    din = np.empty((even.shape[0], 8), dtype=np.int8)
    din[:, 0::2] = even
    din[:, 1::2] = odd
    return din.ravel()


# ---------------------------------------------------------------------------
# sampling
# ---------------------------------------------------------------------------
def crossing_times(time, values, level, rising=True):
    """Times where the waveform crosses level in one direction, linearly interpolated."""
    time, values = _waveform(time, values, "values")
    level = _scalar(level, "level")
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample_outputs(time, waveforms, capture_times, threshold):
    """Bits of each waveform at each capture time, shape (captures, waveforms)."""
    try:
        rows = list(waveforms)
    except TypeError:
        raise MeasurementError(f"waveforms must be one waveform or a list of them, got {waveforms!r}") from None
    if not rows:
        raise MeasurementError("waveforms is empty")
    if np.isscalar(rows[0]):
        rows = [waveforms]
    captures = _vector(capture_times, "capture_times")
    threshold = _scalar(threshold, "threshold")

    bits = np.empty((captures.size, len(rows)), dtype=np.int8)
    for column, row in enumerate(rows):
        t, v = _waveform(time, row, f"waveform {column}")
        bits[:, column] = _interpolate(t, v, captures, "sample_outputs") > threshold
    return bits


# ---------------------------------------------------------------------------
# eye at the slicer input
# ---------------------------------------------------------------------------
def _eye_inputs(time, v_diff, ui, t0, first_bit, n_bits, bits):
    time, v_diff = _waveform(time, v_diff, "v_diff")
    ui = _scalar(ui, "ui", positive=True)
    t0 = _scalar(t0, "t0")
    first_bit = _count(first_bit, "first_bit")
    n_bits = _count(n_bits, "n_bits", minimum=2)
    pattern = _bits(bits, "bits")
    if pattern.size < first_bit + n_bits:
        raise MeasurementError(f"bits holds {pattern.size} bits, the checked bits end at {first_bit + n_bits}")
    checked = pattern[first_bit:first_bit + n_bits]
    if checked.all() or not checked.any():
        raise MeasurementError("the checked bits need both ones and zeros")
    return time, v_diff, ui, t0, first_bit, n_bits, checked


def _edges(time, v_diff, ui, t0, first_bit, checked, phases):
    slots = first_bit + np.arange(checked.size)
    at = t0 + (slots[None, :] + np.asarray(phases, dtype=float)[:, None]) * ui
    samples = _interpolate(time, v_diff, at.ravel(), "eye").reshape(at.shape)
    ones = checked == 1
    return samples[:, ones].min(axis=1), samples[:, ~ones].max(axis=1)


def eye_scan(time, v_diff, ui, t0, first_bit, n_bits, phases, *, bits):
    """Lowest '1' and highest '0' sample of the checked bits at each phase (fraction of a UI).

    Bit k of bits occupies t0 + k*ui to t0 + (k+1)*ui, and bits first_bit to first_bit+n_bits-1 are checked."""
    time, v_diff, ui, t0, first_bit, n_bits, checked = _eye_inputs(time, v_diff, ui, t0, first_bit, n_bits, bits)
    phases = _vector(phases, "phases")
    return _edges(time, v_diff, ui, t0, first_bit, checked, phases)


def eye(time, v_diff, ui, t0, first_bit, n_bits, threshold=0.0, *, bits):
    """Deterministic eye of the checked bits: height (V), width (UI) and best phase (UI, 0 to 1).

    bits is the sent pattern aligned to the slots, bit k lasting from t0 + k*ui to t0 + (k+1)*ui.
    Height is the lowest '1' less the highest '0' at the best phase and goes negative when the eye
    is closed. Width is the span of phases around the best one over which a slicer at threshold
    decides every checked bit correctly, with its edges interpolated between grid phases."""
    time, v_diff, ui, t0, first_bit, n_bits, checked = _eye_inputs(time, v_diff, ui, t0, first_bit, n_bits, bits)
    threshold = _scalar(threshold, "threshold")

    # best phase
    grid = np.arange(PHASE_STEPS) / PHASE_STEPS
    ones_low, zeros_high = _edges(time, v_diff, ui, t0, first_bit, checked, grid)
    opening = ones_low - zeros_high
    best = int(np.argmax(opening))
    phase, height = float(grid[best]), float(opening[best])

    def margins(offsets):
        low, high = _edges(time, v_diff, ui, t0, first_bit, checked, phase + offsets)
        return np.minimum(low - threshold, threshold - high)

    # width around the best phase
    centre = margins(np.zeros(1))[0]
    if centre <= 0:
        return Eye(height, 0.0, phase)
    earliest = (time[0] - t0) / ui - first_bit - phase
    latest = (time[-1] - t0) / ui - (first_bit + n_bits - 1) - phase
    steps = np.arange(1, PHASE_STEPS + 1) / PHASE_STEPS
    edges = []
    for direction in (1, -1):
        offsets = direction * steps
        covered = offsets[(offsets >= earliest) & (offsets <= latest)]
        found = margins(covered) if covered.size else np.empty(0)
        closed = np.flatnonzero(found <= 0)
        if closed.size:
            index = closed[0]
            inside = covered[index - 1] if index else 0.0
            inside_margin = found[index - 1] if index else centre
            edges.append(inside + (covered[index] - inside) * inside_margin / (inside_margin - found[index]))
        elif covered.size == steps.size:
            edges.append(direction * 1.0)
        else:
            raise MeasurementError("the eye is still open where the waveform ends; simulate more bits around "
                                   "the checked ones")
    width = min(edges[0] - edges[1], 1.0)
    return Eye(height, float(width), phase)


def first_bit_offset(time, v_diff, ui, t0, first_bit, phase, *, bits, half_window=OFFSET_HALF_WINDOW):
    """Differential offset (V) at the first checked bit, from the bits within half_window of it.

    The samples at phase are averaged and the level that a symmetric signal would give for the
    same bits is taken off. That level comes from a least-squares fit of the samples to the
    cursor, one pre-cursor and three post-cursors, so residual ISI does not read as offset."""
    time, v_diff = _waveform(time, v_diff, "v_diff")
    ui = _scalar(ui, "ui", positive=True)
    t0 = _scalar(t0, "t0")
    phase = _scalar(phase, "phase")
    first_bit = _count(first_bit, "first_bit")
    half_window = _count(half_window, "half_window", minimum=OFFSET_PRE + OFFSET_POST + 2)
    pattern = _bits(bits, "bits")
    start, stop = first_bit - half_window, first_bit + half_window + 1
    if start - OFFSET_POST < 0 or stop + OFFSET_PRE > pattern.size:
        raise MeasurementError(f"bits {start - OFFSET_POST} to {stop + OFFSET_PRE - 1} around the first "
                               f"checked bit are not all in bits ({pattern.size})")

    slots = np.arange(start, stop)
    samples = _interpolate(time, v_diff, t0 + (slots + phase) * ui, "first_bit_offset")
    symbols = 2.0 * pattern - 1
    cursors = np.column_stack([symbols[slots - shift] for shift in range(-OFFSET_PRE, OFFSET_POST + 1)])
    centred = cursors - cursors.mean(axis=0)
    if np.linalg.matrix_rank(centred) < centred.shape[1]:
        raise MeasurementError("the bits around the first checked bit are too regular to separate offset from ISI")
    weights = np.linalg.lstsq(centred, samples - samples.mean(), rcond=None)[0]
    symmetric = cursors.mean(axis=0) @ weights
    return float(samples.mean() - symmetric)


# ---------------------------------------------------------------------------
# energy and delay
# ---------------------------------------------------------------------------
def energy_pj_per_bit(time, i_vdd, vdd, bit_rate, t_start, t_stop):
    """Energy per bit in pJ from the ngspice branch current of the supply source.

    ngspice gives the current into the source's + terminal, so a supply that delivers power reads
    negative and the sign is turned here. A window that delivers no net power raises."""
    time, current = _waveform(time, i_vdd, "i_vdd")
    vdd = _scalar(vdd, "vdd", positive=True)
    bit_rate = _scalar(bit_rate, "bit_rate", positive=True)
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasurementError("t_stop must follow t_start")

    inner = (time > t_start) & (time < t_stop)
    ends = _interpolate(time, current, np.array([t_start, t_stop]), "energy window")
    span = np.concatenate(([t_start], time[inner], [t_stop]))
    values = np.concatenate((ends[:1], current[inner], ends[1:]))
    mean_current = np.trapezoid(values, span) / (t_stop - t_start)
    if mean_current >= 0:
        raise MeasurementError(f"mean supply current {mean_current:.4g} A delivers no power; "
                               "pass the source's branch current, which is negative while it supplies")
    return float(-mean_current * vdd / bit_rate * 1e12)


def data_delay(time, early, late, t_start, t_stop, stages, lag_range, step=0.25e-12):
    """Delay a stage of the data between two nodes STAGES apart: the lag of the peak of the cross-correlation
    of EARLY over T_START to T_STOP with LATE, searched over LAG_RANGE (s, total), divided by STAGES.

    Both waveforms lose their mean over the window. The peak is refined by a parabola through the grid
    point and its neighbours, and a peak correlation below 0.5 raises, because the two nodes then do not
    carry one data stream."""
    time, early = _waveform(time, early, "early")
    _, late = _waveform(time, late, "late")
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    stages = _count(stages, "stages", minimum=1)
    step = _scalar(step, "step", positive=True)
    low, high = (_scalar(value, "lag_range") for value in lag_range)
    if t_stop <= t_start or high <= low + 2 * step:
        raise MeasurementError("the window and the lag range must each span more than two steps")

    grid = np.arange(t_start, t_stop, step)
    reference = _interpolate(time, early, grid, "data delay window")
    reference = reference - reference.mean()
    _interpolate(time, late, np.array([grid[0] + low, grid[-1] + high]), "data delay lag range")

    def correlation(lags):
        scores = np.empty(lags.size)
        for index, lag in enumerate(lags):
            moved = np.interp(grid + lag, time, late)
            moved = moved - moved.mean()
            scores[index] = reference @ moved / (np.linalg.norm(reference) * np.linalg.norm(moved) + 1e-30)
        return scores

    # coarse search, then the step around the peak
    coarse = np.arange(low, high + COARSE_LAG / 2, COARSE_LAG)
    scores = correlation(coarse)
    peak = int(np.argmax(scores))
    if peak in (0, coarse.size - 1):
        raise MeasurementError(f"the correlation peaks at the edge of the lag range, {coarse[peak] * 1e12:.2f} ps")
    if scores[peak] < 0.5:
        raise MeasurementError(f"peak correlation {scores[peak]:.3f} is too weak for one data stream")
    lags = np.arange(coarse[peak] - COARSE_LAG, coarse[peak] + COARSE_LAG + step / 2, step)
    scores = correlation(lags)
    peak = int(np.argmax(scores))
    if peak in (0, lags.size - 1):
        raise MeasurementError("the fine correlation search lost its peak")
    left, centre, right = scores[peak - 1:peak + 2]
    shift = 0.5 * (left - right) / (left - 2 * centre + right)
    return float((lags[peak] + shift * step) / stages)


def swing_pp(time, values, t_start, t_stop):
    """Peak-to-peak of VALUES over T_START to T_STOP."""
    time, values = _waveform(time, values, "values")
    inside = (time >= t_start) & (time <= t_stop)
    if np.sum(inside) < 2:
        raise MeasurementError("the swing window holds fewer than two points")
    return float(np.ptp(values[inside]))


def phase_delay(freq, complex_h, f0):
    """Phase delay -angle(H(f0)) / (2 pi f0) in seconds, the phase unwrapped from the lowest frequency.

    The sweep must start below f0/10 with a positive real part there, so that no turn is lost
    before the first point."""
    freq = _vector(freq, "freq", minimum=2)
    if complex_h is None:
        raise MeasurementError("complex_h is missing")
    response = np.asarray(complex_h, dtype=complex)
    if response.ndim != 1 or response.size != freq.size:
        raise MeasurementError(f"complex_h has shape {response.shape} against {freq.size} frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("complex_h holds NaN, infinite or zero values")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("freq must be non-negative and increase")
    targets = np.atleast_1d(np.asarray(f0, dtype=float))
    if targets.size == 0 or not np.all(np.isfinite(targets)) or np.any(targets <= 0):
        raise MeasurementError(f"f0 must be positive, got {f0!r}")
    if targets.min() < freq[0] or targets.max() > freq[-1]:
        raise MeasurementError(f"f0 lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if freq[0] > targets.min() / 10:
        raise MeasurementError(f"the sweep starts at {freq[0]:.4g} Hz, above f0/10, so the phase can't be unwrapped")
    if response[0].real <= 0:
        raise MeasurementError("the response is inverted or in quadrature at the lowest frequency")

    phase = np.unwrap(np.angle(response))
    delay = -np.interp(targets, freq, phase) / (2 * np.pi * targets)
    return float(delay[0]) if np.ndim(f0) == 0 else delay


# ---------------------------------------------------------------------------
# slicer kickback
# ---------------------------------------------------------------------------
class Kickback(NamedTuple):
    sampled: float
    peak: float
    instants: int
    before: float


def kickback(time, v_diff, reference_time, reference, clocks, threshold, start, skipped, count,
             match=KICKBACK_MATCH):
    """Departure of V_DIFF from REFERENCE, the same node in a twin run whose clocks never start (V).

    Both runs must agree within MATCH before START, the first edge of the bench clock, and no clock may cross
    THRESHOLD before it. The sampling instants are the rising crossings of every clock, merged in time. The
    first SKIPPED are left out, and sampled is the largest departure at the next COUNT of them. peak is the
    largest departure anywhere from START on, and before the largest one ahead of START."""
    time, v_diff = _waveform(time, v_diff, "v_diff")
    reference_time, reference = _waveform(reference_time, reference, "reference")
    if clocks is None or isinstance(clocks, np.ndarray) and clocks.ndim == 1:
        raise MeasurementError("clocks must be a list of clock waveforms")
    clocks = list(clocks)
    if not clocks:
        raise MeasurementError("clocks is empty")
    threshold = _scalar(threshold, "threshold")
    start = _scalar(start, "start")
    skipped = _count(skipped, "skipped")
    count = _count(count, "count", minimum=1)
    match = _scalar(match, "match", positive=True)

    # sampling instants
    rising = []
    for index, clock in enumerate(clocks):
        _, values = _waveform(time, clock, f"clock {index}")
        up = crossing_times(time, values, threshold, rising=True)
        down = crossing_times(time, values, threshold, rising=False)
        if np.any(up < start) or np.any(down < start):
            raise MeasurementError(f"clock {index} crosses the threshold before the bench clock starts")
        rising.append(up)
    instants = np.sort(np.concatenate(rising))
    if instants.size < skipped + count:
        raise MeasurementError(f"the clocks rise {instants.size} times, {skipped + count} sampling instants needed")
    instants = instants[skipped:skipped + count]

    # departure from the twin run
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"the bench clock's start {start:.4g} s lies outside the waveform")
    departure = v_diff - _interpolate(reference_time, reference, time, "kickback reference")
    before = float(np.abs(departure[time < start]).max())
    if before > match:
        raise MeasurementError(f"the reference run departs by {before * 1e3:.3f} mV before the clock starts, "
                               "so it is not the same run without clocks")
    sampled = np.abs(np.interp(instants, time, departure))
    peak = np.abs(departure[time >= start])
    return Kickback(float(sampled.max()), float(peak.max()), int(instants.size), before)
