# ---------------------------------------------------------------------------
# plots.py : eye and phase margin plots for lane runs
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import matplotlib
import numpy as np

from .measure import MeasurementError, _scalar, _vector, _waveform

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_INCHES = (6.0, 4.0)
DPI = 100
VIEWS = r"\b(schematic|transistor|behavioural|extracted)\b"


def _check_title(title):
    if not isinstance(title, str) or not re.search(VIEWS, title, re.IGNORECASE):
        raise MeasurementError("the plot title must name the run and its view "
                               f"(schematic, transistor, behavioural or extracted), got {title!r}")
    return title


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# ---------------------------------------------------------------------------
# folded eye
# ---------------------------------------------------------------------------
def eye_plot(time, v_diff, ui, t0, path, title, t_start=None, t_stop=None, phase=None):
    """Differential eye folded over two UI from t0, drawn to a 600 x 400 PNG.

    Only the span t_start to t_stop is folded when given (the checked bits), and a best phase
    in UI is marked in both eyes."""
    time, v_diff = _waveform(time, v_diff, "v_diff")
    ui = _scalar(ui, "ui", positive=True)
    t0 = _scalar(t0, "t0")
    title = _check_title(title)
    start = time[0] if t_start is None else _scalar(t_start, "t_start")
    stop = time[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("no waveform points between t_start and t_stop")
    time, v_diff = time[keep], v_diff[keep]

    # fold by two UI
    position = (time - t0) / ui
    trace = np.floor(position / 2)
    folded = position - 2 * trace
    breaks = np.flatnonzero(np.diff(trace) != 0) + 1

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for x, y in zip(np.split(folded, breaks), np.split(v_diff, breaks)):
        axes.plot(x, 1e3 * y, color="tab:blue", linewidth=0.6, alpha=0.35)
    if phase is not None:
        phase = _scalar(phase, "phase") % 1
        for mark in (phase, phase + 1):
            axes.axvline(mark, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("v_diff (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return _save(figure, path)


# ---------------------------------------------------------------------------
# phase margin
# ---------------------------------------------------------------------------
def phase_margin_plot(phases, ones_low, zeros_high, path, title, threshold=0.0):
    """Lowest '1' and highest '0' against sampling phase, the open eye shaded, to a 600 x 400 PNG."""
    phases = _vector(phases, "phases", minimum=2)
    ones_low = _vector(ones_low, "ones_low", minimum=2)
    zeros_high = _vector(zeros_high, "zeros_high", minimum=2)
    if not phases.size == ones_low.size == zeros_high.size:
        raise MeasurementError("phases, ones_low and zeros_high differ in length")
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("phases must increase")
    threshold = _scalar(threshold, "threshold")
    title = _check_title(title)

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(phases, 1e3 * ones_low, color="tab:blue", label="lowest 1")
    axes.plot(phases, 1e3 * zeros_high, color="tab:orange", label="highest 0")
    open_eye = (ones_low > threshold) & (zeros_high < threshold)
    axes.fill_between(phases, 1e3 * zeros_high, 1e3 * ones_low, where=open_eye, color="tab:green",
                      alpha=0.25, label="open")
    axes.axhline(1e3 * threshold, color="grey", linewidth=0.5)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("v_diff (mV)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return _save(figure, path)
