# ---------------------------------------------------------------------------
# logic_bench.py : plant loop, APB access and status reads for cocotb
# ---------------------------------------------------------------------------
import importlib
import json
import os
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
WORD_NS = 2.0
UI_PS_NOMINAL = 62.5
STATES = ["RESET", "DLL_LOCK", "ADAPT", "ALIGN", "CHECK", "READY"]
FLAGS = ["dll_fail", "lms_fail", "align_fail", "check_fail"]

# ---------------------------------------------------------------------------
# Register map
# ---------------------------------------------------------------------------
CTRL, ANALOG, DLEV, DLL = 0x00, 0x04, 0x08, 0x0C
LOOPS, SETTLE, RAIL, CHECK = 0x10, 0x14, 0x18, 0x1C
TO_DLL, TO_ADAPT, TO_ALIGN, TO_CHECK = 0x20, 0x24, 0x28, 0x2C
STATUS, DCODE, TAPS, ERRORS, BRINGUP = 0x40, 0x44, 0x48, 0x4C, 0x50

CTRL_RUN, CTRL_DLL, CTRL_LMS, CTRL_DLEV, CTRL_PRBS31 = 1, 2, 4, 8, 16
CTRL_NORMAL = CTRL_RUN | CTRL_DLL | CTRL_LMS | CTRL_DLEV


# ---------------------------------------------------------------------------
# Plant and tables
# ---------------------------------------------------------------------------
def plant_name():
    return os.environ.get("LOGIC_PLANT", "model.plant")


def slice_class():
    return importlib.import_module(plant_name()).Slice


def table_for(corner):
    """Table of a corner: the model's JSON file, or the stand-in's own parameters."""
    if plant_name() == "standin_plant":
        return importlib.import_module("standin_plant").table(corner)
    folder = Path(os.environ.get("LOGIC_TABLES", ROOT / "tests" / "cases"))
    path = folder / f"model_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"plant table {path} is missing")
    return str(path)


def decode_taps(sign, therm):
    """Signed tap codes from the sign bits and the 15 thermometer lines of each tap."""
    codes = []
    for tap in range(5):
        lines = (therm >> (15 * tap)) & 0x7FFF
        units = bin(lines).count("1")
        if lines != (1 << units) - 1:
            raise ValueError(f"tap {tap} thermometer lines {lines:015b} are not a thermometer code")
        codes.append(-units if (sign >> tap) & 1 else units)
    return codes


PROBE_TAPS = [0, 15, 0, 0, 0]
PROBE_DLEV = 16
PROBE_CTLE = 7


def vote_fractions(plant, codes, words=16):
    """Share of "too long" votes at each code, replica and main codes swept together."""
    fractions = []
    for code in codes:
        ones = 0
        for _ in range(words):
            ones += bin(plant.word(code, code, PROBE_TAPS, PROBE_DLEV, PROBE_CTLE)[2] & 0xF).count("1")
        fractions.append(ones / (4 * words))
    return fractions


def lock_codes(plant, words=16):
    """Codes within one step of 62.5 ps a cell, found from the plant's own PD votes.

    The two codes around the first crossing of half the votes bracket 125 ps for two cells, and any code
    whose votes are mixed lies within the PD's noise of it."""
    fractions = vote_fractions(plant, range(64), words)
    long_codes = [code for code, fraction in enumerate(fractions) if fraction >= 0.5]
    if not long_codes:
        return set(), fractions
    first = long_codes[0]
    allowed = {code for code in (first - 1, first) if code >= 0}
    allowed |= {code for code, fraction in enumerate(fractions) if 0.05 < fraction < 0.95 and code <= first + 1}
    return allowed, fractions


def above_full_scale(plant, code, words=32, share=0.75):
    """True when at least the given share of data-1 samples lies above the top threshold code, so that the
    threshold loop can only push against its rail."""
    ones = above = 0
    for _ in range(words):
        data, error, _ = plant.word(code, code, PROBE_TAPS, 31, PROBE_CTLE)
        ones += bin(data & 0xFFFFFFFF).count("1")
        above += bin(data & error & 0xFFFFFFFF).count("1")
    return ones > 0 and above >= share * ones


def check_lock(allowed, status):
    """Problems with the replica and main codes, empty when both are among the allowed codes."""
    if not allowed:
        return ["the plant's votes never say too long, so no code is within a step of 62.5 ps"]
    problems = []
    for label, code in (("replica", status["dcode_rep"]), ("main", status["dcode_main"])):
        if code not in allowed:
            problems.append(f"{label} code {code} is not within a step of 62.5 ps (codes {sorted(allowed)})")
    return problems


def signed5(value):
    value &= 0x1F
    return value - 32 if value & 0x10 else value


# ---------------------------------------------------------------------------
# Bench around the harness
# ---------------------------------------------------------------------------
class LogicBench:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.words = 0
        self.trace = []
        self.ready_seen = False
        self.taps = [0] * 5
        self.dcode_main = self.dcode_rep = self.dlev = self.ctle = 0
        self.ready = self.flags = self.state = 0
        self.tap_jumps = []

    async def start(self, clock=True):
        dut = self.dut
        if clock:
            Clock(dut.clk2g, 500, unit="ps").start()
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.word_in.value = 0
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_word)

    # APB, one transfer at a time on the word clock
    async def _transfer(self, address, data=None):
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await self.word()
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await self.word()
        dut.psel.value = 0
        dut.penable.value = 0
        if error:
            raise RuntimeError(f"APB error at address 0x{address:02x}")
        return value

    async def write(self, address, data):
        await self._transfer(address, data)

    async def read(self, address):
        return await self._transfer(address)

    # one word of the plant
    async def word(self):
        dut = self.dut
        await RisingEdge(dut.clk_word)
        codes = int(dut.codes_out.value)
        previous_taps = self.taps
        self.taps = decode_taps(codes >> 75 & 0x1F, codes & ((1 << 75) - 1))
        self.dcode_main = codes >> 80 & 0x3F
        self.dcode_rep = codes >> 86 & 0x3F
        self.dlev = codes >> 92 & 0x1F
        self.ctle = codes >> 97 & 0x7
        self.ready = codes >> 100 & 1
        self.flags = codes >> 101 & 0xF
        previous_state = self.state
        self.state = codes >> 105 & 0x7

        # one thermometer line a step, except when RESET clears the taps
        if previous_state != 0 and self.state != 0:
            for tap, (old, new) in enumerate(zip(previous_taps, self.taps)):
                if abs(new - old) > 1:
                    self.tap_jumps.append(f"tap {tap} from {old} to {new} at word {self.words}")
        if self.ready:
            self.ready_seen = True
        if self.plant is None:
            return
        self.words += 1
        data, error, votes = self.plant.word(self.dcode_main, self.dcode_rep, self.taps, self.dlev, self.ctle)
        dut.word_in.value = (votes << 64) | (error << 32) | data

    async def status(self):
        status = await self.read(STATUS)
        dcode = await self.read(DCODE)
        taps = await self.read(TAPS)
        return {
            "state": STATES[status & 7] if (status & 7) < len(STATES) else f"unknown {status & 7}",
            "ready": bool(status >> 3 & 1),
            "flags": {name: bool(status >> (4 + i) & 1) for i, name in enumerate(FLAGS)},
            "dll_locked": bool(status >> 8 & 1),
            "prbs_locked": bool(status >> 9 & 1),
            "dcode_rep": dcode & 0x3F,
            "dcode_main": dcode >> 8 & 0x3F,
            "adapted_taps": [signed5(taps >> (8 * k)) for k in range(4)],
            "dlev": await self.read(DLEV),
            "errors": await self.read(ERRORS),
            "bringup_words": await self.read(BRINGUP),
        }

    async def run_until(self, max_words, until_state=None):
        """Feed words until ready, a flag, a given state or max_words; returns the last state name."""
        last = None
        for _ in range(max_words):
            await self.word()
            name = STATES[self.state] if self.state < len(STATES) else "unknown"
            if name != last:
                self.trace.append({"word": self.words, "state": name, "dcode_rep": self.dcode_rep,
                                   "dcode_main": self.dcode_main, "dlev": self.dlev, "taps": self.taps})
                last = name
            if self.flags or self.ready:
                break
            if until_state is not None and name == until_state:
                break
        return last

    async def run_words(self, count):
        for _ in range(count):
            await self.word()

    async def bring_up(self, plant, writes=(), control=CTRL_NORMAL, max_words=60000, until_state=None):
        self.plant = plant
        await self.write(CTRL, 0)
        for address, data in writes:
            await self.write(address, data)
        await self.write(CTRL, control)
        self.words = 0
        self.trace = []
        await self.run_until(max_words, until_state)
        return await self.status()


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def record(name, passed, reason, **extra):
    path = os.environ.get("LOGIC_RESULTS")
    line = f"case {name}: {'pass' if passed else 'fail'} ({reason})"
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, "passed": bool(passed), "reason": reason, **extra}) + "\n")
    assert passed, line
