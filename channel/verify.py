# ---------------------------------------------------------------------------
# verify.py : ladder against network, AC loss and pulse response
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from channel import ladder as ladder_module
from channel import rlgc
from freda import spice

PULSE_WIDTH    = 62.5e-12
PULSE_EDGE     = 20e-12        # 20 to 80 %
PULSE_START    = 0.5e-9
STEP           = 1e-12
RECORD         = 8e-9          # compared span
FFT_SPAN       = 64e-9         # IFFT window, long enough for the skin-effect tail

# The ladder follows the network within 0.05 dB and 0.3 degrees up to 16 GHz, so its pulse stays within
# a few tenths of a percent of the IFFT. A 1 % bound leaves room for the time step and still catches a
# delay error of about a picosecond (the pulse edge rises 2 mV/ps) or a loss error of 0.1 dB.
PULSE_TOLERANCE_PCT = 1.0


class CheckError(ValueError):
    pass


# ---------------------------------------------------------------------------
# pulse and IFFT
# ---------------------------------------------------------------------------
def pulse_corners(width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """PWL corners of a 1 V trapezoid whose width at 50 % is WIDTH."""
    ramp = edge / 0.6
    if not 0 < ramp < width * 2:
        raise CheckError(f"edge {edge} s does not fit a {width} s pulse")
    time = np.array([0.0, start - ramp / 2, start + ramp / 2,
                     start + width - ramp / 2, start + width + ramp / 2])
    return time, np.array([0.0, 0.0, 1.0, 1.0, 0.0])


def ifft_pulse(response, step=STEP, span=FFT_SPAN):
    """Load voltage for the 1 V open-circuit pulse behind matched ports: v = IFFT(S21 X) / 2.

    RESPONSE(freq) gives S21; its value at the lowest frequency stands in for DC."""
    count = int(round(span / step))
    time = np.arange(count) * step
    corners, values = pulse_corners()
    source = np.interp(time, corners, values, right=0.0)
    freq = np.fft.rfftfreq(count, step)
    freq[0] = 1e3
    s21 = np.asarray(response(freq))
    if s21.shape != freq.shape or not np.all(np.isfinite(s21)):
        raise CheckError("the response is not a finite array over the frequency grid")
    return time, np.fft.irfft(s21 * np.fft.rfft(source), count) / 2


def pulse_error_pct(reference_time, reference, time, value, span=RECORD):
    """Largest difference of two pulse responses over the first SPAN, in % of the reference peak."""
    arrays = [np.asarray(a, dtype=float) for a in (reference_time, reference, time, value)]
    for array in arrays:
        if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
            raise CheckError("pulse responses must be finite one-dimensional arrays")
    reference_time, reference, time, value = arrays
    if reference_time.size != reference.size or time.size != value.size:
        raise CheckError("time and value arrays differ in length")
    if np.any(np.diff(reference_time) <= 0) or np.any(np.diff(time) <= 0):
        raise CheckError("time must increase")
    if time[-1] < span or reference_time[-1] < span:
        raise CheckError(f"a record ends before {span} s")
    grid = np.arange(0.0, span, STEP)
    expected = np.interp(grid, reference_time, reference)
    peak = np.max(np.abs(expected))
    if peak <= 0:
        raise CheckError("the reference pulse is zero")
    return float(np.max(np.abs(np.interp(grid, time, value) - expected)) / peak * 100)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def _ports(source, pads=False):
    lines = f"""{source}
Rsp sp inp 50
Rsn sn inn 50
Xchan inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50"""
    if pads:
        lines += "\nXpadi inp inn pads\nXpado outp outn pads"
    return lines


def ladder_ac(folder, freq, pads=False):
    """SDD21 of the ladder from an ngspice AC run at FREQ (Hz), 1 V differential behind 2 x 50 ohm,
    with the pads at both ends when PADS is set."""
    folder = Path(folder).resolve()
    freq = np.asarray(freq, dtype=float)
    deck = f"""* host channel ladder, AC
.include {folder / 'channel.sp'}
{_ports('Vsp sp 0 dc 0 ac 0.5' + chr(10) + 'Vsn sn 0 dc 0 ac -0.5', pads)}
.control
"""
    lines = []
    for index, f in enumerate(freq):
        lines.append(f"ac lin 1 {f:.9e} {f:.9e}")
        lines.append(f"let re{index} = real(v(outp,outn))")
        lines.append(f"let im{index} = imag(v(outp,outn))")
    deck += "\n".join(lines)
    deck += "\nprint " + " ".join(f"re{k} im{k}" for k in range(len(freq))) + "\n.endc\n.end\n"
    text = spice.run(deck, "channel_pads_ac" if pads else "channel_ac", folder)
    values = spice.measures(text, [f"re{k}" for k in range(len(freq))] + [f"im{k}" for k in range(len(freq))])
    return np.array([2 * (values[f"re{k}"] + 1j * values[f"im{k}"]) for k in range(len(freq))])


def ladder_sweep(folder, start=10e6, stop=30e9, points=200):
    """SDD21 of the ladder over a log sweep, read with wrdata."""
    folder = Path(folder).resolve()
    deck = f"""* host channel ladder, AC sweep
.include {folder / 'channel.sp'}
{_ports('Vsp sp 0 dc 0 ac 0.5' + chr(10) + 'Vsn sn 0 dc 0 ac -0.5')}
.control
ac dec {points // 3} {start:g} {stop:g}
wrdata sweep.txt real(v(outp,outn)) imag(v(outp,outn))
.endc
.end
"""
    spice.run(deck, "channel_sweep", folder)
    data = spice.read_wrdata(folder / "sweep.txt", ["re", "im"])
    return data["x"], 2 * (data["re"] + 1j * data["im"])


def ladder_pulse(folder):
    """Differential load voltage of the ladder for the 1 V open-circuit pulse, ngspice transient."""
    folder = Path(folder).resolve()
    corners, values = pulse_corners()
    pwl = " ".join(f"{t:.6e} {v / 2:.6f}" for t, v in zip(corners, values))
    pwln = " ".join(f"{t:.6e} {-v / 2:.6f}" for t, v in zip(corners, values))
    deck = f"""* host channel ladder, pulse response
.include {folder / 'channel.sp'}
{_ports(f'Vsp sp 0 PWL({pwl})' + chr(10) + f'Vsn sn 0 PWL({pwln})')}
.control
tran {STEP:g} {RECORD + 0.5e-9:g}
wrdata pulse.txt v(outp,outn)
.endc
.end
"""
    spice.run(deck, "channel_pulse", folder)
    data = spice.read_wrdata(folder / "pulse.txt", ["out"])
    return data["x"], data["out"]


def check(folder):
    """Figures of the channel: network and ladder loss at 8 GHz and the pulse error of the ladder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fitted = ladder_module.fit_ladder()
    ladder_module.write_ladder(folder / "channel.sp", fitted)
    network_db = float(-20 * np.log10(np.abs(rlgc.sdd21(np.array([rlgc.F_NYQUIST]))[0])))
    ladder_db = float(-20 * np.log10(np.abs(ladder_ac(folder, [rlgc.F_NYQUIST])[0])))
    padded_db = float(-20 * np.log10(np.abs(ladder_ac(folder, [rlgc.F_NYQUIST], pads=True)[0])))
    time, value = ladder_pulse(folder)
    reference_time, reference = ifft_pulse(lambda f: rlgc.sdd21(f))
    error = pulse_error_pct(reference_time, reference, time, value)
    return {"loss_db_8ghz": ladder_db, "network_loss_db_8ghz": network_db, "pads_loss_db_8ghz": padded_db,
            "pulse_error_pct": error,
            "pulse_peak_mv": float(np.max(reference) * 1e3), "length_mm": rlgc.LENGTH * 1e3,
            "flight_ps": rlgc.flight_time() * 1e12, "sections": fitted.sections,
            "t_line_ps": fitted.t_delay * 1e12}
