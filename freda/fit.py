# ---------------------------------------------------------------------------
# fit.py : FFE tap codes and sampling phase from a pulse response
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

MAIN_CODE    = 15
CODE_LIMIT   = 15
TAP_COUNT    = 5                  # pre-cursor, main, three post-cursors
MAIN_TAP     = 1
ZEROED       = (-1, 1, 2, 3)      # output cursors held at zero, in UI from the main cursor
EYE_SPAN     = (-3, 24)           # cursors counted in the peak-distortion eye
PHASE_STEPS  = 64


class FitError(ValueError):
    pass


class TapFit(NamedTuple):
    codes: tuple          # signed codes of taps 0 to 4, main at index 1
    weights: tuple        # unrounded weights, main = MAIN_CODE
    sample_time: float    # s, pulse sampling instant of the main tap's cursor
    peak_time: float      # s, time of the pulse maximum
    main: float           # main cursor of the equalised pulse, in pulse units times codes
    isi: float            # sum of |ISI| over EYE_SPAN at the rounded codes

    @property
    def phase(self):
        """Sampling instant less the pulse maximum, s."""
        return self.sample_time - self.peak_time


def equalised_cursors(samples, codes, centre):
    """Cursors y[m] of the FFE output for pulse samples s[n] at the tap spacing.

    samples[centre] is the main tap's cursor, so y[m] = sum over k of codes[k] * s[centre + m + MAIN_TAP - k]."""
    samples = np.asarray(samples, dtype=float)
    span = np.arange(EYE_SPAN[0], EYE_SPAN[1] + 1)
    out = np.zeros(span.size)
    for k, code in enumerate(codes):
        index = centre + span + MAIN_TAP - k
        valid = (index >= 0) & (index < samples.size)
        out[valid] += code * samples[index[valid]]
    return span, out


def zero_forcing(samples, centre, main=MAIN_CODE):
    """Weights of taps 0, 2, 3 and 4 that null the output cursors in ZEROED by least squares,
    the main tap held at MAIN."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise FitError("pulse samples must be a finite one-dimensional array")
    if not 0 <= centre < samples.size or samples[centre] <= 0:
        raise FitError("the main cursor must be a positive sample inside the array")
    free = [k for k in range(TAP_COUNT) if k != MAIN_TAP]

    def sample(n):
        return samples[n] if 0 <= n < samples.size else 0.0

    matrix = np.array([[sample(centre + m + MAIN_TAP - k) for k in free] for m in ZEROED])
    target = -main * np.array([sample(centre + m) for m in ZEROED])
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    weights = np.insert(solution, MAIN_TAP, main)
    return weights


def fit_tap_codes(time, pulse, ui, steps=PHASE_STEPS, main=MAIN_CODE):
    """Codes and sampling phase that give the widest peak-distortion eye after rounding.

    The phase is scanned over one UI either side of the pulse maximum."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or pulse.shape != time.shape or time.size < 8:
        raise FitError("time and pulse must be one-dimensional arrays of the same length (8 points or more)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise FitError("time or pulse holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise FitError("time must increase")
    if not ui > 0:
        raise FitError("ui must be positive")
    peak_index = int(np.argmax(pulse))
    if pulse[peak_index] <= 0:
        raise FitError("the pulse has no positive peak")
    peak = time[peak_index]
    if time[0] > peak + (EYE_SPAN[0] - 2) * ui or time[-1] < peak + (EYE_SPAN[1] + 2) * ui:
        raise FitError("the pulse record does not cover the cursors counted around its peak")

    best = None
    for offset in np.linspace(-1.0, 1.0, 2 * steps + 1) * ui:
        start = peak + offset
        count = int((time[-1] - start) // ui) + 1
        before = int((start - time[0]) // ui)
        instants = start + np.arange(-before, count) * ui
        samples = np.interp(instants, time, pulse)
        centre = before
        if samples[centre] <= 0:
            continue
        weights = zero_forcing(samples, centre, main)
        codes = np.clip(np.round(weights), -CODE_LIMIT, CODE_LIMIT).astype(int)
        span, cursors = equalised_cursors(samples, codes, centre)
        main_cursor = cursors[span == 0][0]
        isi = np.sum(np.abs(cursors[span != 0]))
        opening = main_cursor - isi
        if best is None or opening > best[0]:
            best = (opening, TapFit(tuple(int(c) for c in codes), tuple(float(w) for w in weights),
                                    float(start), float(peak), float(main_cursor), float(isi)))
    if best is None:
        raise FitError("no phase gives a positive main cursor")
    return best[1]


def tap_bits(code):
    """Sign and magnitude bits (s, m0..m3) of a signed tap code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > CODE_LIMIT:
        raise FitError(f"tap code must be an integer within +-{CODE_LIMIT}, not {code!r}")
    magnitude = abs(int(code))
    return (1 if code < 0 else 0,) + tuple((magnitude >> bit) & 1 for bit in range(4))


# ---------------------------------------------------------------------------
# fit on measured tap responses
# ---------------------------------------------------------------------------
def fit_tap_responses(time, main_response, tap_responses, probe_code, ui, steps=PHASE_STEPS):
    """Codes and sampling instant from measured pulse responses at the FFE output.

    main_response is the pulse response with the main tap alone at MAIN_CODE. tap_responses maps each
    adaptive tap (0, 2, 3, 4) to the added response of that tap at +probe_code, and a code c is taken to
    add c / probe_code of it. The instant is scanned over one UI either side of the main peak."""
    time = np.asarray(time, dtype=float)
    main_response = np.asarray(main_response, dtype=float)
    if time.ndim != 1 or main_response.shape != time.shape or time.size < 8 or np.any(np.diff(time) <= 0):
        raise FitError("time must increase and match the main response")
    free = [k for k in range(TAP_COUNT) if k != MAIN_TAP]
    if sorted(tap_responses) != free:
        raise FitError(f"tap responses must be given for taps {free}")
    responses = {}
    for tap in free:
        response = np.asarray(tap_responses[tap], dtype=float)
        if response.shape != time.shape or not np.all(np.isfinite(response)):
            raise FitError(f"tap {tap} response must be finite and match the time axis")
        responses[tap] = response
    if not np.all(np.isfinite(main_response)) or not probe_code > 0 or not ui > 0:
        raise FitError("main response, probe code and ui must be finite and positive")
    peak_index = int(np.argmax(main_response))
    if main_response[peak_index] <= 0:
        raise FitError("the main response has no positive peak")
    peak = time[peak_index]
    span = np.arange(EYE_SPAN[0], EYE_SPAN[1] + 1)
    if time[0] > peak + (EYE_SPAN[0] - 1) * ui or time[-1] < peak + (EYE_SPAN[1] + 1) * ui:
        raise FitError("the responses do not cover the cursors counted around the main peak")

    best = None
    for offset in np.linspace(-1.0, 1.0, 2 * steps + 1) * ui:
        instants = peak + offset + span * ui
        base = np.interp(instants, time, main_response)
        columns = np.array([np.interp(instants, time, responses[tap]) / probe_code for tap in free]).T
        if base[span == 0][0] <= 0:
            continue
        rows = np.isin(span, ZEROED)
        solution = np.linalg.lstsq(columns[rows], -base[rows], rcond=None)[0]
        codes = np.clip(np.round(solution), -CODE_LIMIT, CODE_LIMIT)
        cursors = base + columns @ codes
        main_cursor = cursors[span == 0][0]
        isi = np.sum(np.abs(cursors[span != 0]))
        if best is None or main_cursor - isi > best[0]:
            full = np.insert(codes, MAIN_TAP, MAIN_CODE).astype(int)
            weights = np.insert(solution, MAIN_TAP, MAIN_CODE)
            best = (main_cursor - isi, TapFit(tuple(int(c) for c in full), tuple(float(w) for w in weights),
                                              float(peak + offset), float(peak), float(main_cursor), float(isi)))
    if best is None:
        raise FitError("no instant gives a positive main cursor")
    return best[1]
