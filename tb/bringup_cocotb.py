# ---------------------------------------------------------------------------
# bringup_cocotb.py : one normal bring-up of the RTL around a plant table
# ---------------------------------------------------------------------------
import json
import os

import cocotb

from logic_bench import CTRL_NORMAL, CTRL_PRBS31, LogicBench, WORD_NS, slice_class


@cocotb.test()
async def bringup(dut):
    table = os.environ["LOGIC_TABLE"]
    pattern = os.environ.get("LOGIC_PATTERN", "prbs7")
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    plant = slice_class().from_table(table, seed=seed, pattern=pattern)
    bench = LogicBench(dut)
    await bench.start()
    control = CTRL_NORMAL | (CTRL_PRBS31 if pattern == "prbs31" else 0)
    status = await bench.bring_up(plant, control=control)
    await bench.word()
    result = {
        "bringup_us": status["bringup_words"] * WORD_NS / 1000.0 if status["ready"] else None,
        "dcode_main": status["dcode_main"],
        "dcode_rep": status["dcode_rep"],
        "taps": bench.taps,
        "dlev": status["dlev"],
        "state": status["state"],
        "flags": status["flags"],
        "words": bench.words,
        "trace": bench.trace,
    }
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(result, handle, indent=1)
