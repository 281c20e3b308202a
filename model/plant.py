# ---------------------------------------------------------------------------
# plant.py : word-level view of the slice for the logic bench
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

from freda import tx

from . import link, saturation

WORD_BITS     = 32
VOTES         = 4
PRE_CURSORS   = 4
POST_CURSORS  = 48
TAP_LIMIT     = 15
DLEV_CODES    = 32
CTLE_CODES    = 8
DELAY_CODES   = 64
LOCK_PS       = 125.0
ALIAS_PS      = 250.0
PATTERNS      = ("prbs7", "prbs31")
WEIGHTS       = 1 << np.arange(WORD_BITS, dtype=np.int64)


class PlantError(ValueError):
    pass


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise PlantError(f"{name} must be an integer in {low}..{high}, got {value!r}")
    return int(value)


# ---------------------------------------------------------------------------
# pattern
# ---------------------------------------------------------------------------
class Pattern:
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), from a nonzero state drawn from the seed."""

    def __init__(self, name, rng):
        if name not in PATTERNS:
            raise PlantError(f"pattern must be one of {PATTERNS}, got {name!r}")
        self.order, self.tap = (7, 6) if name == "prbs7" else (31, 28)
        self.history = [int(bit) for bit in rng.integers(0, 2, self.order)]
        if not any(self.history):
            self.history[0] = 1

    def bits(self, count):
        out = []
        history = self.history
        for _ in range(count):
            bit = history[-self.tap] ^ history[-self.order]
            history.append(bit)
            out.append(bit)
        del history[:-self.order]
        return out


# ---------------------------------------------------------------------------
# slice
# ---------------------------------------------------------------------------
class Slice:
    def __init__(self, table, *, seed, pattern, replica_scale, main_scale, cursor_scale, odd_shift):
        self.table = table
        self.rng = np.random.default_rng(seed)
        self.pattern = Pattern(pattern, self.rng)
        self.replica_scale = float(replica_scale)
        self.main_scale = float(main_scale)
        self.cursor_scale = float(cursor_scale)
        self.odd_shift = _integer(odd_shift, "odd_shift", 0, WORD_BITS - 1)
        for name in ("replica_scale", "main_scale", "cursor_scale"):
            if not getattr(self, name) > 0:
                raise PlantError(f"{name} must be positive")

        self.main_delay = self._codes("main_delay_ps")
        # the AC responses carry the small-signal delay of the reference code
        self.main_small = self._codes("main_delay_small_ps")
        self.replica_delay = self._codes("replica_delay_ps")
        self.reference = _integer(table["reference_code"], "reference_code", 0, DELAY_CODES - 1)
        self.dlev_codes = np.asarray(table["dlev_codes"], dtype=float)
        self.dlev_levels = np.asarray(table["dlev_threshold_mv"], dtype=float) * 1e-3
        if self.dlev_codes.size < 2 or self.dlev_codes.shape != self.dlev_levels.shape:
            raise PlantError("dlev_codes and dlev_threshold_mv must be of equal length, two or more")
        self.pd_offset = self.rng.normal(0.0, float(table["pd_offset_sigma_ps"]))
        self.pd_noise = float(table["pd_noise_ps"])
        signs = table["tap_sign_scale"]
        self.sign_scale = (float(signs["positive"]), float(signs["negative"]))
        self.tx_main, self.tx_post = tx.deemphasis_taps()

        span = PRE_CURSORS + POST_CURSORS + 1
        self.symbols = [2 * bit - 1 for bit in self.pattern.bits(span)]
        self.previous = {"data": np.zeros(WORD_BITS, bool), "error": np.zeros(WORD_BITS, bool)}
        self._pulses = {}
        self._cursors = {}
        self._combined = {}

    @classmethod
    def from_table(cls, table, *, seed=1, pattern="prbs7", replica_scale=1.0, main_scale=1.0,
                   cursor_scale=1.0, odd_shift=0):
        """table: path of a JSON table written by the model (or the dict itself)."""
        if not isinstance(table, dict):
            table = json.loads(Path(table).read_text())
        return cls(table, seed=seed, pattern=pattern, replica_scale=replica_scale, main_scale=main_scale,
                   cursor_scale=cursor_scale, odd_shift=odd_shift)

    def _codes(self, key):
        values = np.asarray(self.table[key], dtype=float)
        if values.shape != (DELAY_CODES,) or not np.all(np.isfinite(values)):
            raise PlantError(f"{key} must hold {DELAY_CODES} finite delays")
        return values

    # -----------------------------------------------------------------------
    # cursors
    # -----------------------------------------------------------------------
    def pulses(self, ctle):
        """Full-scale pulse of each tap at the line's swing and the main tap's sampling instant, for one
        CTLE code."""
        if ctle not in self._pulses:
            time, rows = saturation.equivalent_pulses(self.table, ctle)
            peak = int(np.argmax(rows[1]))
            self._pulses[ctle] = (time, rows, time[peak])
        return self._pulses[ctle]

    def tap_cursors(self, ctle, dcode_main):
        """Cursors of each tap at the main line's delay, from PRE_CURSORS before the main cursor."""
        key = (ctle, dcode_main)
        if key not in self._cursors:
            time, rows, instant = self.pulses(ctle)
            offsets = np.arange(-PRE_CURSORS, POST_CURSORS + 1) * link.UI
            shift = (self.main_delay[dcode_main] * self.main_scale - self.main_small[self.reference]) * 1e-12
            cursors = np.array([np.interp(instant + offsets - tap * shift, time, row)
                                for tap, row in enumerate(rows)])
            self._cursors[key] = cursors * self.cursor_scale
        return self._cursors[key]

    def shifted_pulses(self, ctle, dcode_main):
        """Full-scale pulse of each tap with the taps placed by the main line's delay at DCODE_MAIN."""
        time, rows, _ = self.pulses(ctle)
        shift = (self.main_delay[dcode_main] * self.main_scale - self.main_small[self.reference]) * 1e-12
        return time, np.array([np.interp(time - tap * shift, time, row, left=0.0) for tap, row in enumerate(rows)])

    def pulse(self, ctle, dcode_main, taps):
        """Pulse at the slicer input for one source symbol of +1 at these codes, de-emphasis included."""
        time, rows = self.shifted_pulses(ctle, dcode_main)
        weights = [code / TAP_LIMIT * self.sign_scale[0 if code >= 0 else 1] for code in taps]
        single = np.asarray(weights) @ rows * self.cursor_scale
        return time, self.tx_main * single + self.tx_post * np.interp(time - link.UI, time, single, left=0.0)

    def cursors(self, ctle, dcode_main, taps):
        """Response at the slicer input to one source symbol of +1, de-emphasis included."""
        key = (ctle, dcode_main, tuple(taps))
        if key not in self._combined:
            weights = [code / TAP_LIMIT * self.sign_scale[0 if code >= 0 else 1] for code in taps]
            pulse = np.asarray(weights) @ self.tap_cursors(ctle, dcode_main)
            self._combined[key] = self.tx_main * pulse + self.tx_post * np.concatenate([[0.0], pulse[:-1]])
        return self._combined[key]

    # -----------------------------------------------------------------------
    # word
    # -----------------------------------------------------------------------
    def word(self, dcode_main, dcode_rep, taps, dlev, ctle):
        """One 500 MHz word. taps: five signed ints, index 0 pre-cursor, 1 main (0..15), 2..4 post-cursors,
        each -15..15. dlev: 0..31 error-threshold code, ctle: 0..7. Returns (data, error, votes): data and
        error as 32-bit ints where bit i is din[i] (bit 0 the earliest bit), votes as a 4-bit int where bit j
        is the PD vote of the j-th clk2g cycle of the word (1 = loop delay too long)."""
        dcode_main = _integer(dcode_main, "dcode_main", 0, DELAY_CODES - 1)
        dcode_rep = _integer(dcode_rep, "dcode_rep", 0, DELAY_CODES - 1)
        dlev = _integer(dlev, "dlev", 0, DLEV_CODES - 1)
        ctle = _integer(ctle, "ctle", 0, CTLE_CODES - 1)
        if len(taps) != 5:
            raise PlantError(f"taps must hold five codes, got {len(taps)}")
        taps = tuple(_integer(code, f"taps[{index}]", -TAP_LIMIT, TAP_LIMIT) for index, code in enumerate(taps))
        if taps[1] < 0:
            raise PlantError("the main tap code must be 0..15")

        # samples of this word's bits
        cursors = self.cursors(ctle, dcode_main, taps)
        sent = self.pattern.bits(WORD_BITS)
        self.symbols.extend(2 * bit - 1 for bit in sent)
        history = np.asarray(self.symbols, dtype=float)
        samples = np.convolve(history, cursors)[history.size - WORD_BITS:history.size]
        del self.symbols[:-cursors.size]

        data_bits = samples > 0
        error_bits = samples > np.interp(dlev, self.dlev_codes, self.dlev_levels)
        data_bits, error_bits = self._odd_stream(data_bits, error_bits)
        data = int(np.dot(data_bits, WEIGHTS))
        error = int(np.dot(error_bits, WEIGHTS))

        # PD votes
        loop = self.replica_delay[dcode_rep] * self.replica_scale
        votes = 0
        seen = loop + self.pd_offset + (self.rng.normal(0.0, self.pd_noise, VOTES) if self.pd_noise else np.zeros(VOTES))
        for cycle in range(VOTES):
            votes |= int(LOCK_PS < seen[cycle] < ALIAS_PS) << cycle
        return data, error, votes

    def _odd_stream(self, data_bits, error_bits):
        """The odd demultiplexer's bits taken ODD_SHIFT bits late, as a divider in the wrong state gives."""
        current = {"data": data_bits, "error": error_bits}
        if self.odd_shift == 0:
            return data_bits, error_bits
        odd = np.arange(1, WORD_BITS, 2)
        shifted = []
        for name, bits in current.items():
            stream = np.concatenate([self.previous[name], bits])
            moved = bits.copy()
            moved[odd] = stream[WORD_BITS + odd - self.odd_shift]
            shifted.append(moved)
        self.previous = current
        return shifted
