# ---------------------------------------------------------------------------
# ladder.py : lumped ngspice ladder of the host channel
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear, least_squares

from channel import rlgc

PAD_FARADS = 150e-15

# ---------------------------------------------------------------------------
# Ladder shape
# ---------------------------------------------------------------------------
SECTIONS      = 16
LADDER_DELAY  = 200e-12                              # s, lumped part; the T line carries the rest
SKIN_CORNERS  = np.geomspace(10e6, 100e9, 8)         # Hz, one R-L branch each
DIEL_CORNERS  = np.geomspace(30e6, 150e9, 7)         # Hz, one G-C branch each
FIT_BAND      = np.geomspace(3e6, 40e9, 400)         # Hz


@dataclass
class Ladder:
    """Element totals over the whole length of one leg. Each section holds 1/SECTIONS of them."""
    series_r: float
    series_l: float
    shunt_c: float
    skin_r: np.ndarray
    skin_l: np.ndarray
    diel_r: np.ndarray
    diel_c: np.ndarray
    t_delay: float
    sections: int = SECTIONS

    def section_impedances(self, freq):
        omega = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
        series = self.series_r + omega[:, 0] * self.series_l
        series = series + np.sum(self.skin_r * omega * self.skin_l / (self.skin_r + omega * self.skin_l), axis=1)
        shunt = omega[:, 0] * self.shunt_c + np.sum(omega * self.diel_c / (1 + omega * self.diel_r * self.diel_c), axis=1)
        return series / self.sections, shunt / self.sections

    def abcd(self, freq, with_line=True):
        freq = np.asarray(freq, dtype=float)
        series, shunt = self.section_impedances(freq)
        one, zero = np.ones_like(series), np.zeros_like(series)
        half_shunt = _matrix(one, zero, shunt / 2, one)
        total = _power(_product(_product(half_shunt, _matrix(one, series, zero, one)), half_shunt), self.sections)
        if with_line:
            theta = 2 * np.pi * freq * self.t_delay
            z0 = rlgc.PORT_OHMS
            total = _product(total, _matrix(np.cos(theta), 1j * z0 * np.sin(theta), 1j * np.sin(theta) / z0,
                                            np.cos(theta)))
        return total

    def s21(self, freq, with_line=True):
        m = self.abcd(freq, with_line)
        port = rlgc.PORT_OHMS
        return 2.0 / (m[:, 0, 0] + m[:, 0, 1] / port + m[:, 1, 0] * port + m[:, 1, 1])


def _matrix(a, b, c, d):
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def _product(a, b):
    """Batched 2 x 2 product, written out because BLAS threads on tiny matrices cost more than they save."""
    return _matrix(a[..., 0, 0] * b[..., 0, 0] + a[..., 0, 1] * b[..., 1, 0],
                   a[..., 0, 0] * b[..., 0, 1] + a[..., 0, 1] * b[..., 1, 1],
                   a[..., 1, 0] * b[..., 0, 0] + a[..., 1, 1] * b[..., 1, 0],
                   a[..., 1, 0] * b[..., 0, 1] + a[..., 1, 1] * b[..., 1, 1])


def _power(matrix, count):
    result = None
    while count:
        if count & 1:
            result = matrix if result is None else _product(result, matrix)
        matrix = _product(matrix, matrix)
        count >>= 1
    return result


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def _fit_branches(freq, target, corners, kind):
    """Non-negative weights of first-order branches with fixed corners, fitted to a complex target."""
    jf = 1j * freq[:, None] / corners[None, :]
    if kind == "skin":
        basis = jf / (1 + jf)                 # R_k (j w L_k) / (R_k + j w L_k) with L_k = R_k / w_k
        extra = np.zeros((len(freq), 0))
    else:
        basis = jf / (1 + jf) * corners       # j w C_k / (1 + j w R_k C_k) in units of C_k * 2 pi
        extra = (1j * freq)[:, None]          # free constant capacitance
    columns = np.hstack([basis, extra]) / np.abs(target)[:, None]
    rows = np.vstack([columns.real, columns.imag])
    goal = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    lower = np.concatenate([np.zeros(basis.shape[1]), np.full(extra.shape[1], -np.inf)])
    upper = np.full(rows.shape[1], np.inf)
    solution = lsq_linear(rows, goal, bounds=(lower, upper), method="bvls")
    return solution.x[:basis.shape[1]], solution.x[basis.shape[1]:]


def fit_ladder(sections=SECTIONS, ladder_delay=LADDER_DELAY, length=rlgc.LENGTH):
    """Lumped ladder with the bulk delay taken out: the skin R-L and dielectric G-C branches hold the loss
    of the whole length, the L and C hold LADDER_DELAY at 50 ohm, and an ideal T line carries the rest."""
    freq = FIT_BAND
    omega = 2 * np.pi * freq
    velocity = rlgc.LIGHT / np.sqrt(rlgc.ER_REF)
    c_metre = 1.0 / (rlgc.Z_ODD * velocity)

    skin_target = (1 + 1j) * rlgc.R_SKIN * np.sqrt(freq) * length
    skin_r, _ = _fit_branches(freq, skin_target, SKIN_CORNERS, "skin")
    keep = skin_r > 1e-6 * skin_r.max()
    skin_r, skin_l = skin_r[keep], skin_r[keep] / (2 * np.pi * SKIN_CORNERS[keep])

    diel_target = 1j * omega * c_metre * length * rlgc.permittivity(freq) / rlgc.ER_REF
    weights, constant = _fit_branches(freq, diel_target, DIEL_CORNERS, "diel")
    keep = weights > 1e-6 * weights.max()
    diel_c = weights[keep] / (2 * np.pi)
    diel_r = 1.0 / (2 * np.pi * DIEL_CORNERS[keep] * diel_c)

    # bulk L and C give 50 ohm and LADDER_DELAY at 4 GHz together with the branch reactances
    probe = 2 * np.pi * 4e9
    skin_x = np.sum(np.imag(skin_r * 1j * probe * skin_l / (skin_r + 1j * probe * skin_l)))
    diel_b = np.sum(np.imag(1j * probe * diel_c / (1 + 1j * probe * diel_r * diel_c)))
    series_l = ladder_delay * rlgc.Z_ODD - skin_x / probe
    shunt_c = ladder_delay / rlgc.Z_ODD - diel_b / probe
    if series_l <= 0 or shunt_c <= 0:
        raise ValueError(f"ladder delay {ladder_delay * 1e12:.0f} ps is too short for the branch reactances")

    first = Ladder(rlgc.R_DC * length, series_l, shunt_c, skin_r, skin_l, diel_r, diel_c,
                   rlgc.flight_time(length) - ladder_delay, sections)

    # refine every branch, the bulk L and C and the T line delay against the network's complex S21
    band = np.concatenate([np.geomspace(1e6, 50e6, 30), np.linspace(60e6, 24e9, 300)])
    reference = rlgc.leg_s21(band, length)
    weight = np.exp(-((band / 14e9) ** 2))

    def residual(x):
        # a trial step can push a branch far enough to overflow; it is scored as very poor and rejected
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            error = (_adjusted(first, x).s21(band) - reference) * weight
        if not np.all(np.isfinite(error)):
            return np.full(2 * band.size, 1e3)
        return np.concatenate([error.real, error.imag])

    best = least_squares(residual, np.zeros(len(skin_r) + len(diel_c) + 3), method="lm")
    return _drop_idle_branches(_adjusted(first, best.x))


def _drop_idle_branches(ladder, share=1e-3):
    """Branches the fit has all but switched off (below SHARE of the largest) are left out of the netlist."""
    skin = ladder.skin_r > share * ladder.skin_r.max()
    diel = ladder.diel_c > share * ladder.diel_c.max()
    return Ladder(ladder.series_r, ladder.series_l, ladder.shunt_c, ladder.skin_r[skin], ladder.skin_l[skin],
                  ladder.diel_r[diel], ladder.diel_c[diel], ladder.t_delay, ladder.sections)


def _adjusted(ladder, x):
    """Ladder with log-scale factors x on each skin branch, each dielectric branch, bulk L and C,
    and x[-1] * 100 ps added to the T line. Branch corner frequencies stay where they are."""
    skin_count, diel_count = len(ladder.skin_r), len(ladder.diel_c)
    skin = np.exp(x[:skin_count])
    diel = np.exp(x[skin_count:skin_count + diel_count])
    bulk_l, bulk_c, shift = x[-3:]
    return Ladder(ladder.series_r, ladder.series_l * np.exp(bulk_l), ladder.shunt_c * np.exp(bulk_c),
                  ladder.skin_r * skin, ladder.skin_l * skin, ladder.diel_r / diel, ladder.diel_c * diel,
                  ladder.t_delay + shift * 1e-10, ladder.sections)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
def _leg_lines(ladder, leg, first, last):
    n = ladder.sections
    lines = []
    nodes = [first] + [f"{leg}{k}" for k in range(1, n)] + [f"{leg}t"]

    def shunt(node, share, tag):
        lines.append(f"C{leg}{tag} {node} 0 {ladder.shunt_c * share:.6e}")
        for j, (r, c) in enumerate(zip(ladder.diel_r, ladder.diel_c)):
            lines.append(f"R{leg}{tag}d{j} {node} {leg}{tag}d{j} {r / share:.6e}")
            lines.append(f"C{leg}{tag}d{j} {leg}{tag}d{j} 0 {c * share:.6e}")

    shunt(nodes[0], 0.5 / n, "0")
    for k in range(n):
        a, b = nodes[k], nodes[k + 1]
        chain = [a, f"{leg}{k}r"] + [f"{leg}{k}s{j}" for j in range(len(ladder.skin_r))]
        lines.append(f"R{leg}{k}s {chain[0]} {chain[1]} {ladder.series_r / n:.6e}")
        for j, (r, l) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
            lines.append(f"R{leg}{k}k{j} {chain[j + 1]} {chain[j + 2]} {r / n:.6e}")
            lines.append(f"L{leg}{k}k{j} {chain[j + 1]} {chain[j + 2]} {l / n:.6e}")
        lines.append(f"L{leg}{k}b {chain[-1]} {b} {ladder.series_l / n:.6e}")
        shunt(b, (0.5 if k == n - 1 else 1.0) / n, f"{k + 1}")
    lines.append(f"T{leg} {nodes[-1]} 0 {last} 0 Z0={rlgc.PORT_OHMS:g} TD={ladder.t_delay:.6e} rel=10")
    return lines


def ladder_text(ladder=None):
    ladder = ladder or fit_ladder()
    body = [f"* written by channel.write_ladder: {rlgc.LOSS_TARGET_DB:.1f} dB SDD21 at 8 GHz, "
            f"{ladder.sections} sections, T line {ladder.t_delay * 1e12:.1f} ps, pads after the channel",
            ".subckt channel inp inn outp outn"]
    body += _leg_lines(ladder, "p", "inp", "outp")
    body += _leg_lines(ladder, "n", "inn", "outn")
    body.append(".ends channel")
    return "\n".join(body) + "\n\n" + pads_text()


def write_ladder(path, ladder=None):
    path = Path(path)
    path.write_text(ladder_text(ladder))
    return path


def pads_text(farads=PAD_FARADS):
    """Pad and ESD capacitance of one end, part of the channel model and fixed at every corner."""
    return f".subckt pads p n\nCp p 0 {farads:.6e}\nCn n 0 {farads:.6e}\n.ends pads\n"


