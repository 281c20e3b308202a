# ---------------------------------------------------------------------------
# rlgc.py : host trace and connector as a lossy RLGC line
# ---------------------------------------------------------------------------
import numpy as np
import skrf
from scipy.optimize import brentq

LIGHT = 299_792_458.0

# ---------------------------------------------------------------------------
# Line per unit length, one leg of the pair (odd mode)
# ---------------------------------------------------------------------------
Z_ODD      = 50.0        # ohm, odd-mode impedance at the reference frequency
ER_REF     = 4.0         # relative permittivity at F_REF
TAN_DELTA  = 0.02        # loss tangent, flat over the band
F_REF      = 1e9         # Hz
F_LOW      = 1e4         # Hz, lower and upper corners of the wideband Debye dielectric
F_HIGH     = 1e12        # Hz
R_DC       = 7.7         # ohm/m, 127 um by 17.5 um copper
R_SKIN     = 1.2e-3      # ohm/(m sqrt(Hz)), trace and return planes

LOSS_TARGET_DB = 14.0    # SDD21 loss at 8 GHz between 100 ohm ports
F_NYQUIST      = 8e9
PORT_OHMS      = 50.0    # per leg, 100 ohm differential


def permittivity(freq):
    """Complex relative permittivity (e' - j e'') with tan delta flat at TAN_DELTA near F_REF.

    G = w C tan(delta) taken with a constant C is not causal, and an IFFT of it rings ahead of the pulse,
    so the capacitance follows the wideband Debye form of Djordjevic and Sarkar, which keeps the loss
    tangent flat over the band."""
    freq = np.asarray(freq, dtype=float)

    def shape(f):
        return np.log((F_HIGH + 1j * f) / (F_LOW + 1j * f))

    slope = TAN_DELTA * ER_REF / -np.imag(shape(F_REF))
    eps_inf = ER_REF - np.real(slope * shape(F_REF))
    return eps_inf + slope * shape(freq)


def per_metre(freq):
    """Series impedance and shunt admittance per metre of one leg."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    velocity = LIGHT / np.sqrt(ER_REF)
    inductance = Z_ODD / velocity
    capacitance = 1.0 / (Z_ODD * velocity)
    # the skin term carries its internal inductance (equal real and imaginary parts) to stay causal
    series = R_DC + (1 + 1j) * R_SKIN * np.sqrt(freq) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * permittivity(freq) / ER_REF
    return series, shunt


def propagation(freq):
    series, shunt = per_metre(freq)
    gamma = np.sqrt(series * shunt)
    gamma = np.where(np.real(gamma) < 0, -gamma, gamma)
    return gamma, np.sqrt(series / shunt)


def leg_s21(freq, length, port=PORT_OHMS):
    """S21 of one leg between PORT ohm terminations."""
    gamma, z0 = propagation(freq)
    theta = gamma * length
    a, b = np.cosh(theta), z0 * np.sinh(theta)
    c, d = np.sinh(theta) / z0, np.cosh(theta)
    return 2.0 / (a + b / port + c * port + d)


# ---------------------------------------------------------------------------
# Length and network
# ---------------------------------------------------------------------------
def loss_db(freq, length):
    return -20 * np.log10(np.abs(leg_s21(freq, length)))


def channel_length(target_db=LOSS_TARGET_DB, freq=F_NYQUIST):
    """Line length in metres whose SDD21 loss at FREQ is TARGET_DB."""
    if not 1.0 < target_db < 60.0:
        raise ValueError(f"loss target {target_db} dB is outside 1..60 dB")
    return brentq(lambda length: loss_db(freq, length) - target_db, 1e-3, 5.0, xtol=1e-9)


LENGTH = channel_length()


def flight_time(length=LENGTH):
    """Delay of the line at F_NYQUIST (phase delay), seconds."""
    gamma, _ = propagation(np.array([F_NYQUIST]))
    return float(np.imag(gamma[0]) * length / (2 * np.pi * F_NYQUIST))


def network(freq, length=LENGTH):
    """Mixed-mode network of the pair (scikit-rf). Ports 0 and 1 are the differential input and output,
    2 and 3 the common mode, so SDD21 is s[:, 1, 0]."""
    freq = np.asarray(freq, dtype=float)
    gamma, z0 = propagation(freq)
    medium = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(freq, unit="Hz"), z0_port=PORT_OHMS,
                                       z0=z0, gamma=gamma)
    leg = medium.line(length, unit="m")
    s = np.zeros((len(freq), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = leg.s[:, 0, 0]
        s[:, far, far] = leg.s[:, 1, 1]
        s[:, far, near] = leg.s[:, 1, 0]
        s[:, near, far] = leg.s[:, 0, 1]
    pair = skrf.Network(frequency=leg.frequency, s=s, z0=PORT_OHMS, name="host channel")
    pair.se2gmm(p=2)
    return pair


def sdd21(freq, length=LENGTH):
    return network(freq, length).s[:, 1, 0]
