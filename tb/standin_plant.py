# ---------------------------------------------------------------------------
# standin_plant.py : word-level stand-in for the model's plant
# ---------------------------------------------------------------------------
"""Small slice with the interface of model.plant.Slice, used only while the model's plant is absent."""

import json

import numpy as np

# ---------------------------------------------------------------------------
# Corner tables
# ---------------------------------------------------------------------------
UI_PS = 62.5

TABLES = {
    "tt": {"cell_ps_code0": 47.0, "cell_ps_step": 0.55, "pulse": [0.12, 1.0, 0.42, 0.18, 0.07]},
    "ss": {"cell_ps_code0": 56.0, "cell_ps_step": 0.70, "pulse": [0.14, 1.0, 0.48, 0.22, 0.09]},
    "ff": {"cell_ps_code0": 40.0, "cell_ps_step": 0.45, "pulse": [0.10, 1.0, 0.36, 0.15, 0.05]},
}
for _name, _table in TABLES.items():
    _table.update({"corner": _name, "unit_mv": 11.0, "dlev_lsb_mv": 7.0, "noise_mv": 2.0, "pd_noise_ps": 1.0})


def table(corner):
    return dict(TABLES[corner])


# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------
class Pattern:
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), bit 0 earliest."""

    def __init__(self, kind, seed):
        taps = {"prbs7": (6, 7), "prbs31": (28, 31)}
        if kind not in taps:
            raise ValueError(f"unknown pattern {kind!r}")
        self.near, self.far = taps[kind]
        rng = np.random.default_rng(seed)
        history = rng.integers(0, 2, self.far).tolist()
        if not any(history):
            history[0] = 1
        self.history = history

    def bits(self, count):
        out = []
        for _ in range(count):
            bit = self.history[-self.near] ^ self.history[-self.far]
            self.history = self.history[1:] + [bit]
            out.append(bit)
        return out


# ---------------------------------------------------------------------------
# Slice
# ---------------------------------------------------------------------------
class Slice:
    def __init__(self, params, *, seed=1, pattern="prbs7", replica_scale=1.0, main_scale=1.0,
                 cursor_scale=1.0, odd_shift=0):
        self.params = params
        self.pattern = Pattern(pattern, seed)
        self.rng = np.random.default_rng(seed + 1000)
        self.replica_scale = replica_scale
        self.main_scale = main_scale
        self.cursor_scale = cursor_scale
        self.odd_shift = odd_shift
        self.pulse = np.asarray(params["pulse"], dtype=float)
        self.symbols = [0.0] * 8 + [2.0 * b - 1.0 for b in self.pattern.bits(4)]
        self.decided = [0] * 8
        self.errors = [0] * 8

    @classmethod
    def from_table(cls, table, **options):
        if not isinstance(table, dict):
            with open(table) as handle:
                table = json.load(handle)
        return cls(table, **options)

    def cell_ps(self, code):
        return self.params["cell_ps_code0"] + self.params["cell_ps_step"] * code

    def word(self, dcode_main, dcode_rep, taps, dlev, ctle):
        if len(taps) != 5:
            raise ValueError("five taps expected")
        self.symbols += [2.0 * b - 1.0 for b in self.pattern.bits(32)]
        spacing = self.cell_ps(dcode_main) * self.main_scale / UI_PS
        unit = self.params["unit_mv"] * self.cursor_scale

        # one FIR from tap weights and the pulse samples at -1 to 3 UI
        lags = np.arange(-4, 9)
        fir = np.zeros(lags.size)
        for j, weight in enumerate(taps):
            if weight:
                fir += weight * unit * np.interp(lags - (j - 1) * spacing, np.arange(-1, 4), self.pulse,
                                                 left=0.0, right=0.0)
        symbols = np.asarray(self.symbols)
        first = symbols.size - 32 - 4
        samples = np.array([np.dot(fir, symbols[first + i - lags]) for i in range(32)])
        samples += self.rng.normal(0.0, self.params["noise_mv"], 32)
        self.symbols = self.symbols[-16:]
        self.decided += [int(v > 0) for v in samples]
        self.errors += [int(v > dlev * self.params["dlev_lsb_mv"]) for v in samples]

        # odd demultiplexer stream moved by odd_shift bits
        data = self._pack(self.decided)
        error = self._pack(self.errors)
        self.decided = self.decided[-16:]
        self.errors = self.errors[-16:]

        # phase detector votes
        loop_ps = 2.0 * self.cell_ps(dcode_rep) * self.replica_scale
        votes = 0
        for j in range(4):
            seen = loop_ps + self.rng.normal(0.0, self.params["pd_noise_ps"])
            if 125.0 < seen < 250.0:
                votes |= 1 << j
        return data, error, votes

    def _pack(self, stream):
        end = len(stream)
        word = 0
        for i in range(32):
            index = end - 32 + i - (self.odd_shift if i % 2 else 0)
            word |= stream[index] << i
        return word
