# ---------------------------------------------------------------------------
# evaluate.py : codes, eyes and tap timing of the link model
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from freda import fit, measure

from . import eye, link, plant

JITTER_UI      = 0.010
COUPLINGS      = 2                  # rx_term and the line input, each 500 kohm on 2 pF
COUPLING_TAU   = 500e3 * 2e-12


class Codes(NamedTuple):
    ctle: int
    dcode_main: int
    dcode_rep: int
    taps: tuple
    dlev: int
    source: str


def lock_code(slice_):
    """Replica code nearest 125 ps over two cells, where the delay-lock loop settles."""
    return int(np.argmin(np.abs(slice_.replica_delay * slice_.replica_scale - plant.LOCK_PS)))


def tap_fit(slice_, ctle, dcode):
    """Tap codes from the model's own pulses (zero-forcing with the widest peak-distortion eye)."""
    time, rows = slice_.shifted_pulses(ctle, dcode)
    single = [slice_.tx_main * row + slice_.tx_post * np.interp(time - link.UI, time, row, left=0.0) for row in rows]
    main = single[1] * slice_.sign_scale[0]
    taps = {tap: single[tap] * slice_.sign_scale[0] for tap in (0, 2, 3, 4)}
    return fit.fit_tap_responses(time, main, taps, plant.TAP_LIMIT, link.UI)


def dlev_code(slice_, cursor):
    """Error threshold code nearest the data-1 level CURSOR."""
    codes = np.arange(plant.DLEV_CODES)
    levels = np.interp(codes, slice_.dlev_codes, slice_.dlev_levels)
    return int(np.argmin(np.abs(levels - cursor)))


def model_codes(slice_):
    """Codes that the logic would reach, from the model alone: the replica's lock code, then per CTLE
    code the tap fit, and the CTLE code whose PRBS7 eye has the largest area."""
    dcode = lock_code(slice_)
    best = None
    for ctle in range(plant.CTLE_CODES):
        taps = tap_fit(slice_, ctle, dcode).codes
        time, pulse = slice_.pulse(ctle, dcode, taps)
        found = eye.deterministic_eye(time, pulse, measure.prbs7(127))
        area = found.height * found.width
        if best is None or area > best[0]:
            best = (area, ctle, taps)
    _, ctle, taps = best
    cursor = float(np.max(slice_.pulse(ctle, dcode, taps)[1]))
    return Codes(ctle, dcode, dcode, tuple(int(code) for code in taps), dlev_code(slice_, cursor), "model tap fit")


def peak_time(time, values):
    """Time of the largest sample, refined by a parabola through it and its neighbours."""
    index = int(np.argmax(values))
    if index == 0 or index == values.size - 1:
        raise eye.EyeError("the peak lies at the end of the record")
    before, at, after = values[index - 1:index + 2]
    bend = before - 2 * at + after
    shift = 0.5 * (before - after) / bend if bend != 0 else 0.0
    return float(time[index] + shift * (time[1] - time[0]))


def tap_timing(time, rows, spacing=link.UI):
    """Worst distance in UI of each tap's pulse peak from the pre-cursor tap's peak plus k spacings."""
    peaks = np.array([peak_time(time, row) for row in rows])
    errors = peaks - peaks[0] - np.arange(len(rows)) * spacing
    return float(np.max(np.abs(errors)) / link.UI), errors


def wander(slice_, codes):
    """Rms baseline wander of PRBS31 (taken as random) through the two couplings."""
    time, pulse = slice_.pulse(codes.ctle, codes.dcode_main, codes.taps)
    step = time[1] - time[0]
    dc_gain = float(np.sum(pulse) * step / link.UI)
    tau = COUPLING_TAU * slice_.table["corner"]["rscale"] * slice_.table["corner"]["cscale"]
    return eye.wander_sigma(dc_gain, link.UI, [tau] * COUPLINGS), dc_gain
